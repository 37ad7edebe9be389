import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import codes  # noqa: E402
import crossings  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def fine_signal(signal, x, offsets):
    """Triangle of period 32 LSB rising through zero at x = signal + 32m, with each
    crossing moved by offsets[(signal, ideal)]."""
    shifted = x
    for (which, ideal), offset in offsets.items():
        if which == signal and abs(x - ideal) < 8:
            shifted = x - offset
    phase = (shifted - signal) % 32
    return phase / 8 if phase < 8 else (16 - phase) / 8 if phase < 24 else (phase - 32) / 8


def sweep(path, offsets=None, invert=False, step=0.05):
    offsets = offsets or {}
    names = ["v(d)"] + [f"s{signal}" for signal in range(16)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        count = int(68 / step)
        for n in range(count + 1):
            x = -2 + n * step
            values = [fine_signal(s, x, offsets) * (-1 if invert else 1) for s in range(16)]
            handle.write(" ".join(f"{v:.9e}" for v in [x * codes.LSB - 0.5] + values) + "\n")
    return path


def test_sixty_three_crossings():
    assert len(crossings.ideal_crossings()) == 63


def test_ideal_chain_has_no_error(tmp_path):
    errors = crossings.crossing_errors(codes.read_table(sweep(tmp_path / "c.txt")))
    assert max(abs(e) for e in errors) < 1e-6


def test_known_offsets(tmp_path):
    offsets = {(signal, ideal): 0.2 for signal, ideal, _ in crossings.ideal_crossings()}
    result = crossings.figures(crossings.crossing_errors(codes.read_table(sweep(tmp_path / "c.txt", offsets))))
    assert result["crossing_rms_lsb"] == pytest.approx(0.2, abs=0.005)
    assert result["crossing_max_lsb"] == pytest.approx(0.2, abs=0.005)


def test_points_every_fifth_of_an_lsb(tmp_path):
    offsets = {(2, 18): 0.13, (9, 41): -0.07}
    found = crossings.crossing_list(codes.read_table(sweep(tmp_path / "c.txt", offsets, step=0.2)))
    errors = {(signal, ideal): error for signal, ideal, error, _ in found}
    assert errors[(2, 18)] == pytest.approx(0.13, abs=1e-4)
    assert errors[(9, 41)] == pytest.approx(-0.07, abs=1e-4)
    assert max(abs(error) for error in errors.values()) == pytest.approx(0.13, abs=1e-4)
    slopes = {(signal, ideal): slope for signal, ideal, _, slope in found}
    assert slopes[(2, 18)] == pytest.approx(-0.125)
    assert slopes[(9, 41)] == pytest.approx(0.125)


@pytest.mark.parametrize("first, second", [(0.3, -0.1), (-0.1, 0.3)])
def test_worst_in_either_order(tmp_path, first, second):
    offsets = {(3, 3): first, (7, 39): second}
    result = crossings.figures(crossings.crossing_errors(codes.read_table(sweep(tmp_path / "c.txt", offsets))))
    assert result["crossing_max_lsb"] == pytest.approx(0.3, abs=0.005)
    assert result["crossing_rms_lsb"] == pytest.approx(math.sqrt((0.09 + 0.01) / 63), abs=0.002)


def test_inverted_signals_fail(tmp_path):
    with pytest.raises(codes.MeasurementError, match="wrong way"):
        crossings.crossing_errors(codes.read_table(sweep(tmp_path / "c.txt", invert=True)))


def test_crossing_outside_window_fails(tmp_path):
    with pytest.raises(codes.MeasurementError, match="crossings near"):
        crossings.crossing_errors(codes.read_table(sweep(tmp_path / "c.txt", {(5, 21): 3.0})))


def test_missing_signal_fails(tmp_path):
    path = tmp_path / "c.txt"
    path.write_text("v(d) s0\n-0.5 -1\n0.5 1\n")
    with pytest.raises(codes.MeasurementError, match="no column"):
        crossings.crossing_errors(codes.read_table(path))


def test_garbled_file_fails():
    assert crossings.main([os.path.join(CASES, "codes_text_in_number.txt")]) == 1


def preamp_sweep(low_shift, high_shift, gain=0.06, swap=False, step=0.2):
    """Columns v(d), p0 and p16 of linear preamps crossing at low_shift and 64 + high_shift."""
    table = {"v(d)": [], "p0": [], "p16": []}
    for n in range(int(68 / step) + 1):
        x = -2 + n * step
        table["v(d)"].append(x * codes.LSB - 0.5)
        table["p0"].append(gain * (x - low_shift) * (-1 if swap else 1))
        table["p16"].append(gain * (x - 64 - high_shift))
    return table


def test_end_crossings_known_shifts():
    low, high = crossings.end_crossings(preamp_sweep(0.13, -0.21))
    assert low == pytest.approx(0.13, abs=1e-6)
    assert high == pytest.approx(-0.21, abs=1e-6)
    result = crossings.end_figures([low, high])
    assert result["end_crossing_max_lsb"] == pytest.approx(0.21, abs=1e-6)


def test_end_figures_pick_the_worst_in_both_orders():
    assert crossings.end_figures([0.3, -0.1])["end_crossing_max_lsb"] == pytest.approx(0.3)
    assert crossings.end_figures([0.1, -0.3])["end_crossing_max_lsb"] == pytest.approx(0.3)


def test_end_crossing_the_wrong_way_fails():
    with pytest.raises(codes.MeasurementError):
        crossings.end_crossings(preamp_sweep(0.0, 0.0, swap=True))


def test_end_crossing_missing_column_fails():
    table = preamp_sweep(0.0, 0.0)
    del table["p16"]
    with pytest.raises(codes.MeasurementError):
        crossings.end_crossings(table)


def test_end_crossing_out_of_window_fails():
    with pytest.raises(codes.MeasurementError):
        crossings.end_crossings(preamp_sweep(2.5, 0.0))
