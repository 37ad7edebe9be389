import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import codes  # noqa: E402
import wake  # noqa: E402

PERIOD = 10e-9
STEP = 0.1e-9
VDD = 1.8
EN_RISE = 22e-9
FIRST_AFTER = 2                          # global index of the first rising edge after EN_RISE


def level(edge):
    return wake.LEVELS[edge % len(wake.LEVELS)] * codes.LSB - 0.5


def wake_table(valid_from=12, errors=None, flag_cycle=None, en_high_at_start=False, stop_cycle=20,
               latency=2):
    """Columns of an ideal converter that wakes: the input changes 1 ns after each rising
    edge, the code registered on edge n is the sample taken on edge n - latency, and VALID
    is high from cycle valid_from (cycle n is global edge n + 1)."""
    errors = errors or {}
    edges = [PERIOD / 2 + n * PERIOD for n in range(FIRST_AFTER + stop_cycle + 1)]
    columns = {name: [] for name in ["time"] + wake.WAKE_SAVED}
    time = 0.0
    stop = edges[FIRST_AFTER + stop_cycle - 1] + 0.95 * PERIOD
    while time <= stop:
        last = max([n for n, edge in enumerate(edges) if edge + 0.2e-9 <= time], default=None)
        current = max([n for n, edge in enumerate(edges) if edge + 1e-9 < time], default=-1) + 1
        vd = level(current)
        code, valid, flag = 0, 0, 0
        if last is not None:
            cycle = last - FIRST_AFTER + 1
            if cycle >= valid_from:
                valid = 1
                code = codes.ideal_code(level(last - latency)) + errors.get(cycle, 0)
            if cycle == flag_cycle:
                flag = 1
        enable = VDD if (en_high_at_start or time >= EN_RISE) else 0.0
        phase = (time % PERIOD) / PERIOD
        row = {"time": time, "v(clk)": VDD if 0.5 <= phase < 1.0 else 0.0, "v(en)": enable,
               "v(vinp_src)": 0.9 + vd / 2, "v(vinn_src)": 0.9 - vd / 2, "v(valid)": VDD * valid,
               "v(over)": VDD * flag, "v(under)": 0.0}
        for bit in range(codes.CODE_BITS):
            row[f"v(code{bit})"] = VDD * ((code >> bit) & 1)
        for name in columns:
            columns[name].append(row[name])
        time += STEP
    return columns


def test_valid_and_codes_from_the_count():
    figures = wake.wake_figures(wake_table(valid_from=12), VDD)
    assert figures["wake_up_cycles"] == 12
    assert figures["valid_cycle"] == 12
    assert figures["held_output_errors"] == 0


def test_late_code_error_moves_the_wake_up():
    figures = wake.wake_figures(wake_table(valid_from=12, errors={15: 2}), VDD)
    assert figures["wake_up_cycles"] == 16
    assert figures["valid_cycle"] == 12


def test_one_lsb_is_within_tolerance_either_way():
    assert wake.wake_figures(wake_table(valid_from=12, errors={15: 1}), VDD)["wake_up_cycles"] == 12
    assert wake.wake_figures(wake_table(valid_from=12, errors={15: -1}), VDD)["wake_up_cycles"] == 12
    assert wake.wake_figures(wake_table(valid_from=12, errors={15: -2}), VDD)["wake_up_cycles"] == 16


def test_wrong_latency_is_seen():
    figures = wake.wake_figures(wake_table(valid_from=5, latency=1), VDD)
    assert figures["wake_up_cycles"] == wake.CYCLES + 1


def test_valid_never_high_fails_the_bound():
    figures = wake.wake_figures(wake_table(valid_from=99), VDD)
    assert figures["wake_up_cycles"] == wake.CYCLES + 1
    assert figures["valid_cycle"] == wake.CYCLES + 1


def test_flag_before_valid_is_counted():
    figures = wake.wake_figures(wake_table(valid_from=12, flag_cycle=4), VDD)
    assert figures["held_output_errors"] == 1
    assert figures["wake_up_cycles"] == 12


def test_en_high_from_the_start_fails():
    with pytest.raises(codes.MeasurementError):
        wake.wake_figures(wake_table(en_high_at_start=True), VDD)


def test_short_run_fails():
    with pytest.raises(codes.MeasurementError):
        wake.wake_figures(wake_table(stop_cycle=15), VDD)


def test_missing_column_fails():
    table = wake_table()
    del table["v(valid)"]
    with pytest.raises(codes.MeasurementError):
        wake.wake_figures(table, VDD)


OFF_LOG = """stopped_current      =  -2.500000e-07 from=  0.000000e+00 to=  5.000000e-08
running_current      =  -4.100000e-06 from=  6.000000e-08 to=  1.100000e-07
stopped_current = -2.50000e-07
running_current = -4.10000e-06
"""


def test_off_currents_in_microamps():
    figures = wake.off_figures(OFF_LOG)
    assert figures["off_current_ua"] == pytest.approx(0.25)
    assert figures["off_current_clock_ua"] == pytest.approx(4.1)


def test_off_current_missing_fails():
    with pytest.raises(codes.MeasurementError):
        wake.off_figures(OFF_LOG.replace("running_current = -4.10000e-06\n", ""))


def test_off_current_garbled_fails():
    with pytest.raises(codes.MeasurementError):
        wake.off_figures(OFF_LOG.replace("-2.50000e-07", "nan-ish"))
