import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import codes  # noqa: E402

PERIOD = 10e-9
STEP = 50e-12
CASES = os.path.join(os.path.dirname(__file__), "cases")


def converter_run(path, inputs, errors=None, latency=2, cycles=None, swap=False):
    """A wrdata table of an ideal converter: one input a cycle, changed 1 ns after each edge."""
    errors = errors or {}
    cycles = cycles or len(inputs) + latency + 2
    edges = [PERIOD / 2 + n * PERIOD for n in range(cycles)]
    codes_out = {}
    for sample, vd in enumerate(inputs):
        code = min(max(math.floor((vd + 0.5) / codes.LSB), 0), 63) + errors.get(sample, 0)
        codes_out[sample + 1 + latency] = code          # sample n is taken at edge n + 1
    rows = []
    for step in range(int(cycles * PERIOD / STEP) + 1):
        time = step * STEP
        phase = (time % PERIOD) / PERIOD
        clock = 1.8 if 0.5 <= phase < 1.0 else 0.0
        cycle = max(0, int((time - PERIOD / 2 - 1e-9) // PERIOD) + 1)
        vd = inputs[min(max(cycle - 1, 0), len(inputs) - 1)] if time > 1e-9 else inputs[0]
        edge = max([n for n, e in enumerate(edges) if e + 0.2e-9 <= time], default=-1)
        code = codes_out.get(edge, codes_out.get(max([k for k in codes_out if k <= edge], default=-1), 0))
        vinp, vinn = 0.9 + vd / 2, 0.9 - vd / 2
        if swap:
            vinp, vinn = vinn, vinp
        rows.append([time, clock, vinp, vinn] + [1.8 * ((code >> bit) & 1) for bit in range(6)])
    names = ["time", "v(clk)", "v(vinp_src)", "v(vinn_src)"] + [f"v(code{bit})" for bit in range(6)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def ramp_inputs():
    return [(k + 0.5) * codes.LSB - 0.5 for k in range(64)]


def step_inputs():
    return [(0.5 if k % 2 == 0 else 63.5) * codes.LSB - 0.5 for k in range(16)]


# KNOWN ANSWERS
def test_ideal_ramp_has_no_error(tmp_path):
    path = converter_run(tmp_path / "ramp.txt", ramp_inputs())
    figures = codes.ramp_figures(codes.samples(codes.read_table(path), PERIOD), 64)
    assert figures == {"code_error_lsb": 0, "missing_codes": 0, "samples_decoded": 64}


def test_code_errors_and_missing_codes_are_counted(tmp_path):
    path = converter_run(tmp_path / "ramp.txt", ramp_inputs(), errors={10: 1, 11: 1})
    figures = codes.ramp_figures(codes.samples(codes.read_table(path), PERIOD), 64)
    assert figures["code_error_lsb"] == 1
    assert figures["missing_codes"] == 1                 # code 10 never appears


def test_error_of_two_is_not_halved(tmp_path):
    path = converter_run(tmp_path / "ramp.txt", ramp_inputs(), errors={30: 2})
    figures = codes.ramp_figures(codes.samples(codes.read_table(path), PERIOD), 64)
    assert figures["code_error_lsb"] == 2


@pytest.mark.parametrize("errors", [{3: 1, 40: -3}, {3: -3, 40: 1}])
def test_worst_error_in_either_order(tmp_path, errors):
    path = converter_run(tmp_path / "ramp.txt", ramp_inputs(), errors=errors)
    assert codes.ramp_figures(codes.samples(codes.read_table(path), PERIOD), 64)["code_error_lsb"] == 3


def test_sine_against_sampled_input(tmp_path):
    inputs = [0.472 * math.sin(2 * math.pi * 4.81e6 * (PERIOD / 2 + (n + 1) * PERIOD)) for n in range(32)]
    path = converter_run(tmp_path / "sine.txt", inputs)
    figures = codes.sine_figures(codes.samples(codes.read_table(path), PERIOD), 32)
    assert figures == {"code_error_lsb": 0, "samples_decoded": 32}


def test_settled_steps_have_no_error(tmp_path):
    path = converter_run(tmp_path / "step.txt", step_inputs())
    figures = codes.step_figures(codes.samples(codes.read_table(path), PERIOD), 16)
    assert figures == {"code_error_lsb": 0, "samples_decoded": 16}


@pytest.mark.parametrize("errors", [{4: 1, 9: -2}, {4: 2, 9: -1}])
def test_step_short_of_either_end_is_seen(tmp_path, errors):
    path = converter_run(tmp_path / "step.txt", step_inputs(), errors=errors)
    assert codes.step_figures(codes.samples(codes.read_table(path), PERIOD), 16)["code_error_lsb"] == 2


def test_step_bench_on_a_ramp_fails(tmp_path):
    path = converter_run(tmp_path / "ramp.txt", ramp_inputs()[:16])
    with pytest.raises(codes.MeasurementError, match="does not step"):
        codes.step_figures(codes.samples(codes.read_table(path), PERIOD), 16)


# WRONG EDGE, LATENCY OR SIGN
def test_one_cycle_short_latency_is_seen(tmp_path):
    path = converter_run(tmp_path / "ramp.txt", ramp_inputs(), latency=1, cycles=68)
    figures = codes.ramp_figures(codes.samples(codes.read_table(path), PERIOD), 64)
    assert figures["code_error_lsb"] == 1


def test_swapped_inputs_are_seen(tmp_path):
    path = converter_run(tmp_path / "ramp.txt", ramp_inputs(), swap=True)
    figures = codes.ramp_figures(codes.samples(codes.read_table(path), PERIOD), 64)
    assert figures["code_error_lsb"] == 63


def test_falling_edge_is_not_a_sampling_edge():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    clock = [0.0, 1.8, 1.8, 0.0, 1.8]
    assert codes.rising_edges(times, clock, 0.9) == pytest.approx([0.5, 3.5])


# MISSING OR GARBLED INPUT
def test_last_samples_missing_fail(tmp_path):
    path = converter_run(tmp_path / "ramp.txt", ramp_inputs(), cycles=66)
    with pytest.raises(codes.MeasurementError, match="samples decoded"):
        codes.ramp_figures(codes.samples(codes.read_table(path), PERIOD), 64)


def test_step_samples_missing_fail(tmp_path):
    path = converter_run(tmp_path / "step.txt", step_inputs(), cycles=18)
    with pytest.raises(codes.MeasurementError, match="samples decoded"):
        codes.step_figures(codes.samples(codes.read_table(path), PERIOD), 16)


def test_missing_file_fails(tmp_path):
    with pytest.raises(codes.MeasurementError, match="cannot read"):
        codes.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("case, message", [
    ("codes_truncated_row.txt", "fields"),
    ("codes_text_in_number.txt", "could not convert"),
    ("codes_header_only.txt", "no waveform"),
])
def test_garbled_tables_fail(case, message):
    with pytest.raises(codes.MeasurementError, match=message):
        codes.read_table(os.path.join(CASES, case))


def test_missing_code_column_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 1.8\n2e-9 0\n")
    with pytest.raises(codes.MeasurementError, match="no column"):
        codes.samples(codes.read_table(path), 0.0)


def test_command_line_fails_on_garbage(capsys):
    assert codes.main(["ramp", os.path.join(CASES, "codes_truncated_row.txt"), "1e-8", "64"]) == 1
    assert "fields" in capsys.readouterr().err


# SIMULATOR COUNTS
def test_run_counts_are_read_from_the_log():
    with open(os.path.join(CASES, "rusage_converter.log")) as handle:
        counts = codes.run_counts(handle.read())
    assert counts == {"newton_iterations": 55498, "time_points": 15179, "rejected_points": 3640}


def test_run_counts_without_rusage_fail():
    with open(os.path.join(CASES, "rusage_converter.log")) as handle:
        text = handle.read().replace("Rejected timepoints", "Rejected")
    with pytest.raises(codes.MeasurementError, match="no rejected_points"):
        codes.run_counts(text)


def test_garbled_run_counts_fail():
    with open(os.path.join(CASES, "rusage_garbled.log")) as handle:
        text = handle.read()
    with pytest.raises(codes.MeasurementError, match="unreadable count"):
        codes.run_counts(text)
