import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bandwidth  # noqa: E402
from codes import MeasurementError  # noqa: E402

# The bench's own grid: 40 points a decade from 1 MHz to 1 GHz.
GRID = [1e6 * 10 ** (k / 40) for k in range(121)]


def one_pole(corner, gain=3.4):
    return [gain / math.sqrt(1 + (f / corner) ** 2) for f in GRID]


def two_poles(first, second, gain=18.0):
    return [gain / math.sqrt((1 + (f / first) ** 2) * (1 + (f / second) ** 2)) for f in GRID]


@pytest.mark.parametrize("corner", [50e6, 95.9e6, 100e6, 200e6])
def test_one_pole_corner(corner):
    assert bandwidth.corner_frequency(GRID, one_pole(corner)) == pytest.approx(corner, rel=2e-3)


def test_two_equal_poles_give_the_known_corner():
    # Two poles at f0 fall 3 dB at f0 * sqrt(sqrt(2) - 1).
    found = bandwidth.corner_frequency(GRID, two_poles(150e6, 150e6))
    assert found == pytest.approx(150e6 * math.sqrt(math.sqrt(2) - 1), rel=2e-3)


def test_first_fall_is_taken():
    # A notch at 30 MHz dips under the corner before the gain recovers.
    gains = one_pole(300e6)
    gains = [g * (0.5 if 25e6 <= f <= 35e6 else 1.0) for f, g in zip(GRID, gains)]
    assert bandwidth.corner_frequency(GRID, gains) < 30e6


def test_rising_gain_has_no_corner():
    with pytest.raises(MeasurementError, match="does not fall"):
        bandwidth.corner_frequency(GRID, list(reversed(one_pole(100e6))))


@pytest.mark.parametrize("frequencies, gains", [
    ([1e6], [1.0]),
    (GRID, one_pole(100e6)[:-1]),
    (GRID, [0.0] + one_pole(100e6)[1:]),
    (GRID, [float("nan")] + one_pole(100e6)[1:]),
    (list(reversed(GRID)), one_pole(100e6)),
    ([1e6, 1e6, 2e6], [1.0, 0.5, 0.2]),
])
def test_garbled_response_fails(frequencies, gains):
    with pytest.raises(MeasurementError):
        bandwidth.corner_frequency(frequencies, gains)


def test_input_volts():
    assert bandwidth.input_volts(32) == 0.0
    assert bandwidth.input_volts(14) == pytest.approx(-0.28125)
    assert bandwidth.input_volts(50) == pytest.approx(0.28125)
    assert bandwidth.input_volts(1) == pytest.approx(-0.484375)


@pytest.mark.parametrize("x, signal", [(1, 1), (14, 14), (16, 0), (32, 0), (50, 2), (63, 15)])
def test_crossing_signal(x, signal):
    assert bandwidth.crossing_signal(x) == signal


@pytest.mark.parametrize("x", [0, 64, -1])
def test_no_transition_outside_the_code_range(x):
    with pytest.raises(MeasurementError):
        bandwidth.crossing_signal(x)


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_in_both_orders(order):
    values = {14: 95.9e6, 32: 117.9e6, 50: 96.2e6}
    items = list(values.items())[::order]
    assert bandwidth.lowest(dict(items)) == (95.9e6, 14)


def test_lowest_of_nothing_fails():
    with pytest.raises(MeasurementError):
        bandwidth.lowest({})


def test_figures_take_each_kind_at_its_own_transition():
    found = {14: (95.9e6, 93.0e6), 18: (97.0e6, 92.4e6), 32: (117.9e6, 112.1e6),
             46: (97.1e6, 92.5e6), 50: (96.2e6, 93.1e6)}
    result = bandwidth.figures(found)
    assert result["f3db_mhz"] == pytest.approx(95.9)
    assert result["f3db_x"] == 14
    assert result["latch_f3db_mhz"] == pytest.approx(92.4)
    assert result["latch_f3db_x"] == 18
    # 14 against 50 and 18 against 46; the largest is 96.2 against 95.9.
    assert result["mirror_difference_pct"] == pytest.approx(100 * 0.3 / 95.9)


def test_figures_without_mirrors_print_no_mirror_difference():
    result = bandwidth.figures({14: (95.9e6, 92.4e6), 15: (96.4e6, 92.9e6)})
    assert "mirror_difference_pct" not in result


def test_lower_half_reaches_mid_scale_and_mirrors_the_upper():
    assert list(bandwidth.LOWER_HALF) == list(range(1, 33))
    upper = [64 - x for x in bandwidth.LOWER_HALF if x < 32]
    assert sorted(upper) == list(range(33, 64))
