import os
import re
import resource
import sys

import codes
import kickback
import model
from spice_session import SpiceError, run_batch, signoff_environment

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BACKEND = os.path.join(ROOT, "build", "rtl", "backend_cosim.vvp")

# BENCHES
# period, samples, and the input: a 64-step ramp at code centres, a 4.81 MHz sine at
# -0.5 dBFS, or full-scale steps between the first and last code centres
BENCHES = {
    "ramp": {"period": 10e-9, "samples": 64, "input": "ramp"},
    "ramp125": {"period": 8e-9, "samples": 64, "input": "ramp"},
    "sine": {"period": 10e-9, "samples": 32, "input": "sine"},
    "step": {"period": 10e-9, "samples": 16, "input": "step"},
}
SINE_HZ = 4.81e6
SINE_PEAK = 0.5 * 10 ** (-0.5 / 20)       # V differential
EDGE = 200e-12                            # input step edges
SAVED = ["v(clk)", "v(vinp_src)", "v(vinn_src)"] + [f"v(code{bit})" for bit in range(6)]

# TRANSIENT SETTINGS
OPTIONS = "klu"
FIRST_STEP = 20e-12
MAX_STEP = 1e-9
# The XSPICE bridges make ngspice lower trtol to 1 for the whole circuit, and xtrtol sets it
# back up. Keep it at 3 or below, because from 5 up the coarse comparator's latch is integrated
# in steps too long for its regeneration, and at 7 it decides the wrong way with 150 mV at its input.
TRTOL = 3


def staircase_source(period, levels):
    """One differential level a sample. Sample n is taken at rising edge n + 1, and its
    step comes 1 ns after edge n, while the track-and-hold still holds the sample before."""
    points = [(0.0, 0.5)]
    for n, vd in enumerate(levels):
        change = period / 2 + n * period + 1e-9
        points += [(change, points[-1][1]), (change + EDGE, vd)]
    points[0] = (0.0, points[2][1])
    points = points[:1] + points[3:]
    plus = " ".join(f"{t:.4e} {0.9 + vd / 2:.6f}" for t, vd in points)
    minus = " ".join(f"{t:.4e} {0.9 - vd / 2:.6f}" for t, vd in points)
    return f"vinp_src vinp_src 0 pwl({plus})\nvinn_src vinn_src 0 pwl({minus})\n"


def ramp_levels(samples):
    """Code centres 0.5 to 63.5."""
    return [(n + 0.5) * codes.LSB - 0.5 for n in range(samples)]


def step_levels(samples):
    """Code centres 0.5 and 63.5 in turn, a full-scale step every sample."""
    return [(0.5 if n % 2 == 0 else 63.5) * codes.LSB - 0.5 for n in range(samples)]


def sine_source():
    amplitude = SINE_PEAK / 2
    return (f"vinp_src vinp_src 0 sin(0.9 {amplitude:.6f} {SINE_HZ:.6g})\n"
            f"vinn_src vinn_src 0 sin(0.9 {-amplitude:.6f} {SINE_HZ:.6g})\n")


def deck(name, header, netlist):
    bench = BENCHES[name]
    period, samples = bench["period"], bench["samples"]
    if bench["input"] == "sine":
        source = sine_source()
    else:
        levels = ramp_levels(samples) if bench["input"] == "ramp" else step_levels(samples)
        source = staircase_source(period, levels)
    stimulus = "ven en_src 0 {vdd}\nvtest_mode test_mode 0 0\nvstrobe strobe 0 0\n" + source
    window = f"from={1.5 * period:.4g} to={stop_time(period, samples):.4g}"
    measures = (f"meas tran converter_current avg i(vdd) {window}\n"
                f"meas tran bias_input_current avg i(vibias) {window}\n"
                "let supply_current = converter_current + bias_input_current\n"
                "print supply_current")
    return converter_deck(f"fold_adc {name} conversion", header, netlist, period, stimulus,
                          stop_time(period, samples), SAVED, "codes.txt", measures, ["i(vdd)", "i(vibias)"])


def stop_time(period, samples):
    """Half a cycle of lead-in, the reset cycle, the samples and two cycles of latency. The
    last code is read 0.1 period before the end."""
    return (samples + 3.5) * period


def converter_deck(title, header, netlist, period, stimulus, stop, saved, table, measures="", measured=(),
                   backend=BACKEND, clock_start=None):
    """The converter with its harness and the transient settings of every whole-converter
    bench. The saved waveforms are written to table in the run folder, and the measured
    ones are kept for the measures only. The clock's first rising edge is at clock_start,
    half a period by default."""
    with open(os.path.join(ROOT, "benches", "converter.inc")) as handle:
        harness = handle.read().replace("BACKEND_VVP", backend)
    clock_start = period / 2 if clock_start is None else clock_start
    return f"""{title}
.include {header}
.include {netlist}
.include {os.path.join(ROOT, "spice", "preamp_array.spice")}
.include {os.path.join(ROOT, "spice", "static_chain.spice")}
.include {os.path.join(ROOT, "spice", "fold_adc.spice")}
.param period={period:.4g}
.param clock_start={clock_start:.4g}
{harness}
{stimulus}
.options {OPTIONS}
.tran {FIRST_STEP:.4g} {stop:.4g} 0 {MAX_STEP:.4g}
.save {" ".join(list(saved) + list(measured))}
.control
set wr_singlescale
set wr_vecnames
set xtrtol={TRTOL}
run
rusage traniter trantime tranpoints accept rejected
wrdata {table} {" ".join(saved)}
{measures}
.endc
.end
"""


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: convert.py {'|'.join(BENCHES)}")
    name = argv[0]
    bench = BENCHES[name]
    try:
        header, netlist, folder, vdd, temperature = signoff_environment()
    except SpiceError as error:
        print(f"convert.py: {error}", file=sys.stderr)
        return 2
    if not os.path.exists(BACKEND):
        print(f"convert.py: {BACKEND} is missing; run make first", file=sys.stderr)
        return 2

    try:
        text = run_batch(folder, deck(name, header, netlist))
    except SpiceError as error:
        print(f"convert.py: {error}", file=sys.stderr)
        return 1

    try:
        counts = codes.run_counts(text)
        pairs = codes.samples(codes.read_table(os.path.join(folder, "codes.txt")), 1.2 * bench["period"])
        if bench["input"] == "ramp":
            figures = codes.ramp_figures(pairs, bench["samples"])
        elif bench["input"] == "step":
            figures = codes.step_figures(pairs, bench["samples"])
        else:
            figures = codes.sine_figures(pairs, bench["samples"])
            current = re.search(r"^supply_current\s*=\s*(\S+)", text, re.M)
            if not current:
                raise codes.MeasurementError("no supply current in run.log")
            figures["power_mw"] = -float(current.group(1)) * vdd * 1e3
    except codes.MeasurementError as error:
        print(f"convert.py: {error}", file=sys.stderr)
        return 1
    # COARSE COMPARATOR KICKBACK
    # The static chain alone, at a DC input, so it costs a fraction of the conversion.
    if name == "step":
        before = children_cpu()
        try:
            figures.update(kickback.measure(os.path.join(folder, "kickback"), header, netlist, vdd))
        except (SpiceError, codes.MeasurementError, OSError) as error:
            print(f"convert.py: {error}", file=sys.stderr)
            return 1
        figures["kickback_cpu_seconds"] = round(children_cpu() - before, 1)
    # MODEL ON THE SAME RAMP
    # At the typical corner with nominal devices, from block runs of this bench's own.
    if name == "ramp" and os.environ.get("SIGNOFF_CORNER") == "tt" and not mismatched(header):
        try:
            figures["model_difference_lsb"] = model_difference(os.path.join(folder, "model"), header,
                                                               netlist, temperature, pairs)
        except (codes.MeasurementError, OSError) as error:
            print(f"convert.py: {error}", file=sys.stderr)
            return 1
    figures.update(counts)
    figures["cpu_seconds"] = round(children_cpu(), 1)
    codes.print_figures(figures)
    return 0


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def mismatched(header):
    with open(header) as handle:
        return re.search(r"^\.param MC_MM_SWITCH=1", handle.read(), re.M) is not None


def model_difference(folder, header, netlist, temperature, pairs):
    blocks = model.block_runs(os.path.join(folder, "blocks"), header, netlist)
    parameters = model.corner_parameters(folder, header, netlist, temperature, blocks)
    rows = model.run_model(os.path.join(folder, "ramp"), parameters, "ramp", len(pairs), step_ns=0.25)
    return model.largest_difference(pairs, rows)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
