import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import codes  # noqa: E402
import crossings  # noqa: E402
import offset  # noqa: E402

SLOPE = 0.03          # V/LSB of an ideal fine signal


def ideal_crossings(errors=None, slope=SLOPE):
    """Crossing list of a chain with the given crossing errors, rising crossings with a
    positive slope and falling ones with a negative slope."""
    errors = errors or {}
    return [(signal, x, errors.get((signal, x), 0.0), slope if rising else -slope)
            for signal, x, rising in crossings.ideal_crossings()]


def bank(thresholds):
    """Comparators that read INP above INN when the input passes their threshold."""
    calls = []

    def decide(inputs):
        calls.append(list(inputs))
        return [value > threshold for value, threshold in zip(inputs, thresholds)]
    return decide, calls


# CROSSINGS AND SLOPES
def test_slope_of_a_line():
    xs = [n * 0.05 for n in range(100)]
    values = [0.03 * (x - 2.0) for x in xs]
    assert crossings.local_slope(xs, values, 2.0) == pytest.approx(0.03)


def test_slope_keeps_its_sign():
    xs = [n * 0.05 for n in range(100)]
    values = [-0.02 * (x - 2.0) for x in xs]
    assert crossings.local_slope(xs, values, 2.0) == pytest.approx(-0.02)


def test_slope_without_points_fails():
    with pytest.raises(codes.MeasurementError, match="points"):
        crossings.local_slope([0.0, 5.0], [0.0, 1.0], 2.5)


# TRANSITIONS
def test_no_offsets_no_transition_error():
    result = crossings.transition_figures(ideal_crossings(), [0.0] * 16)
    assert result["transition_rms_lsb"] == 0
    assert result["comparator_rms_lsb"] == 0


def test_comparator_offset_referred_through_slope():
    # 3 mV on every comparator over 30 mV/LSB moves every transition by 0.1 LSB
    result = crossings.transition_figures(ideal_crossings(), [0.003] * 16)
    assert result["comparator_rms_lsb"] == pytest.approx(0.1)
    assert result["transition_rms_lsb"] == pytest.approx(0.1)
    assert result["comparator_offset_rms_mv"] == pytest.approx(3.0)


def test_offset_moves_rising_and_falling_crossings_opposite_ways():
    # A comparator that needs INP higher flips later on a rising signal and earlier on
    # a falling one, so a crossing error of the same sign cancels only on the rising one.
    errors = {(1, 1): 0.1, (1, 17): 0.1}
    thresholds = [0.0] * 16
    thresholds[1] = 0.003
    result = crossings.transition_figures(ideal_crossings(errors), thresholds)
    expected = math.sqrt((0.2 ** 2 + 0.0 ** 2 + 0.1 ** 2 + 0.1 ** 2) / 63)
    assert result["transition_rms_lsb"] == pytest.approx(expected)
    assert result["transition_max_lsb"] == pytest.approx(0.2)


def test_worst_case_uses_the_shallowest_slope():
    found = ideal_crossings()
    found[5] = (found[5][0], found[5][1], 0.0, 0.015)
    result = crossings.transition_figures(found, [0.003] * 16)
    assert result["comparator_worst_rms_lsb"] == pytest.approx(0.2)
    assert result["slope_min_mv_per_lsb"] == pytest.approx(15.0)


@pytest.mark.parametrize("first, second", [(0.004, -0.001), (-0.001, 0.004)])
def test_largest_transition_in_either_order(first, second):
    thresholds = [0.0] * 16
    thresholds[2], thresholds[9] = first, second
    result = crossings.transition_figures(ideal_crossings(), thresholds)
    assert result["transition_max_lsb"] == pytest.approx(0.004 / SLOPE)


def test_too_few_thresholds_fail():
    with pytest.raises(codes.MeasurementError, match="thresholds"):
        crossings.transition_figures(ideal_crossings(), [0.0] * 15)


# COMPARATOR SEARCH
def test_search_finds_each_threshold():
    wanted = [0.001 * (n - 8) for n in range(16)]
    decide, _ = bank(wanted)
    found = offset.thresholds(decide)
    assert found == pytest.approx(wanted, abs=offset.WINDOW / 2 ** offset.STEPS)


def test_search_sign_is_not_swapped():
    decide, _ = bank([0.01] + [0.0] * 15)
    assert offset.thresholds(decide)[0] == pytest.approx(0.01, abs=offset.WINDOW / 2 ** offset.STEPS)


def test_search_step_count():
    decide, calls = bank([0.0] * 16)
    offset.thresholds(decide)
    assert len(calls) == 2 + offset.STEPS


def test_offset_of_thirty_millivolts_is_found():
    decide, _ = bank([0.0] * 15 + [0.03])
    assert offset.thresholds(decide)[15] == pytest.approx(0.03, abs=offset.WINDOW / 2 ** offset.STEPS)


def test_offset_beyond_window_fails():
    decide, _ = bank([0.0] * 15 + [0.06])
    with pytest.raises(codes.MeasurementError, match=r"comparators \[15\] do not flip"):
        offset.thresholds(decide)


def test_inverted_comparator_fails():
    def decide(inputs):
        return [value < 0 for value in inputs]
    with pytest.raises(codes.MeasurementError, match="do not flip"):
        offset.thresholds(decide)
