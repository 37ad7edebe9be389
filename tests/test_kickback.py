import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import codes  # noqa: E402
import kickback  # noqa: E402

VDD = 1.8
STEP = 10e-12
SECOND_EDGE = kickback.FIRST_EDGE + kickback.PERIOD + 50e-12     # clock at half supply
DECIDED = SECOND_EDGE + 150e-12


def ramp(time, start, rise, low, high):
    share = min(max((time - start) / rise, 0.0), 1.0)
    return low + share * (high - low)


def run_table(path, changes, decide=True, drop=None, stop=kickback.STOP):
    """A wrdata table of the kickback deck. Each fine signal starts at 10 mV and moves by
    changes[signal] during the second evaluation. Every latch splits at DECIDED."""
    names = ["time", "v(clk_fine)"] + kickback.saved_nodes()
    rows = []
    for step in range(int(round(stop / STEP)) + 1):
        time = step * STEP
        clock = 0.0
        for edge in (kickback.FIRST_EDGE, kickback.FIRST_EDGE + kickback.PERIOD):
            clock = max(clock, ramp(time, edge, 100e-12, 0.0, VDD) - ramp(time, edge + 5e-9, 100e-12, 0.0, VDD))
        latch = ramp(time, DECIDED - 50e-12, 100e-12, VDD, 0.0) if decide and time > SECOND_EDGE else VDD
        row = [time, clock]
        for signal in range(kickback.SIGNALS):
            moved = ramp(time, SECOND_EDGE, 50e-12, 0.0, changes[signal])
            row += [1.1 + 0.01 + moved, 1.1, VDD, latch]
        rows.append(row)
    if drop:
        index = names.index(drop)
        names.pop(index)
        rows = [row[:index] + row[index + 1:] for row in rows]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        handle.writelines(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows)
    return codes.read_table(str(path))


def operating_point(path, s8, s9):
    lines = []
    for signal in range(kickback.SIGNALS):
        value = {8: s8, 9: s9}.get(signal, 0.1)
        lines += [f"v(s{signal}p) = {1.1 + value / 2:.6e}", f"v(s{signal}n) = {1.1 - value / 2:.6e}"]
    path.write_text("\n".join(lines) + "\n")
    return kickback.read_operating_point(str(path))


# DISTURBANCE AT THE DECISION
def test_decision_where_the_latch_splits(tmp_path):
    table = run_table(tmp_path / "run.txt", [0.0] * 16)
    assert kickback.decision_instants(table, 3, VDD) == pytest.approx([DECIDED], abs=2e-12)


def test_disturbance_keeps_its_sign(tmp_path):
    changes = [0.001 * (signal - 8) for signal in range(16)]
    result = kickback.disturbances(run_table(tmp_path / "run.txt", changes), VDD)
    assert result == pytest.approx(changes, abs=1e-6)


def test_coarse_kickback_is_the_difference_of_the_runs(tmp_path):
    # 12 mV with the coarse comparators clocked, 10 mV without: 2 mV, 0.05 LSB at 40 mV/LSB
    clocked = kickback.disturbances(run_table(tmp_path / "clocked.txt", [0.012] + [0.004] * 15), VDD)
    held = kickback.disturbances(run_table(tmp_path / "held.txt", [0.010] + [0.004] * 15), VDD)
    result = kickback.figures(clocked, held, 0.040)
    assert result["kickback_fine_max_mv"] == pytest.approx(2.0, abs=0.01)
    assert result["kickback_fine_max_lsb"] == pytest.approx(0.05, abs=0.001)
    assert result["kickback_fine_rms_mv"] == pytest.approx(0.5, abs=0.01)
    assert result["kickback_held_max_mv"] == pytest.approx(10.0, abs=0.01)


def test_comparator_that_never_decides_fails(tmp_path):
    table = run_table(tmp_path / "run.txt", [0.0] * 16, decide=False)
    with pytest.raises(codes.MeasurementError, match="does not decide"):
        kickback.disturbances(table, VDD)


def test_missing_latch_node_fails(tmp_path):
    table = run_table(tmp_path / "run.txt", [0.0] * 16, drop="v(xfine5.latch_n)")
    with pytest.raises(codes.MeasurementError, match="latch_n"):
        kickback.disturbances(table, VDD)


def test_cut_transient_fails(tmp_path):
    table = run_table(tmp_path / "run.txt", [0.0] * 16, stop=kickback.STOP - 0.5e-9)
    with pytest.raises(codes.MeasurementError, match="ends at"):
        kickback.disturbances(table, VDD)


def test_unpaired_runs_fail():
    with pytest.raises(codes.MeasurementError, match="pair"):
        kickback.figures([0.001] * 16, [0.001] * 15, 0.04)


# SLOPE
def test_shallower_slope_of_the_two_signals(tmp_path):
    low = operating_point(tmp_path / "low.txt", -0.001, -0.046)
    high = operating_point(tmp_path / "high.txt", 0.050, -0.002)
    assert kickback.slope(low, high) == pytest.approx(0.044, abs=1e-6)


def test_falling_signal_fails(tmp_path):
    low = operating_point(tmp_path / "low.txt", 0.025, -0.025)
    high = operating_point(tmp_path / "high.txt", -0.025, 0.025)
    with pytest.raises(codes.MeasurementError, match="s8 does not rise"):
        kickback.slope(low, high)


def test_garbled_operating_point_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v(s0p) = 1.1\nv(s0n) = nothing\n")
    with pytest.raises(codes.MeasurementError, match="unreadable"):
        kickback.read_operating_point(str(path))


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(codes.MeasurementError, match="cannot read"):
        kickback.read_operating_point(str(tmp_path / "op.txt"))
    with pytest.raises(codes.MeasurementError, match="s8"):
        kickback.slope({}, {})
