import math
import os
import re
import resource
import subprocess
import sys

import bandwidth
import codes
import crossings
import linearity
import spectrum
from codes import LSB, MeasurementError, print_figures
from spice_session import SpiceError, run_batch, signoff_environment, start

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
SOURCES = [os.path.join(ROOT, path) for path in
           ("benches/model_tb.sv", "model/fold_adc_model.sv", "model/fold_adc_analog.sv", "rtl/clock_gate.sv",
            "rtl/backend.sv")]
PREAMPS = 17
CELLS = ("track_hold", "clock_gen", "bias", "ladder", "preamp", "folder_bank", "comparator", "coarse_comparator")
MISMATCH_SEED = 11        # the fixed draw of the gated SNDR run
NOISE_SEED = 5
HOLD_CAP_PF = 0.75        # each side, spice/track_hold.spice
SINE_SAMPLES = 4096
SINE_CYCLES = 197
SINE_DBFS = -0.5
PERIOD_NS = 10.0
STEP_NS = 0.5             # model integration step for long records
GATED_STEP_NS = 1.0       # gated sine, within 0.01 dB of a 0.5 ns step

# The chain's noise is read at the bandwidth bench's stated input, x = 32 (preamp 8 onto s0),
# in the session of its sweep. KLU breaks .noise, so the sparse solver is named.
CHAIN_NOISE = "noise v(s0p, s0n) vd dec 20 1k 20g"


# BLOCK DECKS
def mismatch_header(header, path, seed):
    """The corner's header with mismatch switched on and a fixed seed."""
    with open(header) as handle:
        text = handle.read()
    if not re.search(r"^\.param MC_MM_SWITCH=0$", text, re.M):
        raise MeasurementError(f"{header} does not switch mismatch off where expected")
    if not re.search(r"^\.option seed=\d+", text, re.M):
        raise MeasurementError(f"{header} sets no seed")
    text = re.sub(r"^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    text = re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def parse_figures(text):
    """name = number lines of a log."""
    figures = {}
    for name, value in re.findall(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    return figures


def deck_body(name):
    """A bench deck without its title line and without its own copies of the cells, which
    come from the run's netlist, as signoff runs it; other includes made absolute."""
    with open(os.path.join(BENCHES, name)) as handle:
        lines = handle.read().splitlines()[1:]
    body = []
    for line in lines:
        included = re.match(r"^\.include\s+(\S+)", line)
        if included and os.path.splitext(os.path.basename(included.group(1)))[0] in CELLS:
            continue
        if included and not os.path.isabs(included.group(1)):
            line = f".include {os.path.normpath(os.path.join(BENCHES, included.group(1)))}"
        body.append(line)
    return "\n".join(body) + "\n"


def run_deck(folder, title, header, netlist, body, wanted):
    os.makedirs(folder, exist_ok=True)
    try:
        text = run_batch(folder, f"{title}\n.include {header}\n.include {netlist}\n{body}")
    except SpiceError as error:
        raise MeasurementError(str(error)) from error
    figures = parse_figures(text)
    missing = [name for name in wanted if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise MeasurementError(f"{folder}/run.log lacks {', '.join(missing)}")
    return figures


def run_offset(folder, header, netlist):
    """The offset bench's static chain run: crossings, comparator thresholds, preamps."""
    os.makedirs(folder, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist)
    result = subprocess.run([sys.executable, os.path.join(BENCHES, "offset.py")], env=environment,
                            capture_output=True, text=True)
    with open(os.path.join(folder, "offset.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"static chain run failed in {folder}: {result.stderr.strip()}")
    return parse_figures(result.stdout)


# PARAMETERS FROM THE BLOCK RUNS
def preamp_parameters(table):
    """Gain (V/V), swing (V), ladder error and preamp offset (LSB) of the 17 preamps from
    the static chain's sweep: outputs p0 to p16 and taps tap0 to tap16 against v(d)."""
    xs = [(vd - codes.FULL_SCALE_LOW) / LSB for vd in codes.column(table, "v(d)")]
    taps = [sum(values) / len(values) for values in
            (codes.column(table, f"tap{k}") for k in range(PREAMPS))]
    result = {"gain": [], "swing": [], "ladder": [], "offset": []}
    for k in range(PREAMPS):
        output = codes.column(table, f"p{k}")
        near = [x for x, rising in crossings.zero_crossings(xs, output)
                if abs(x - 4 * k) <= crossings.WINDOW and rising]
        if len(near) != 1:
            raise MeasurementError(f"preamp {k} has {len(near)} rising crossings near x = {4 * k}")
        ladder = (taps[k] - taps[PREAMPS - 1 - k] - codes.FULL_SCALE_LOW) / LSB - 4 * k
        result["gain"].append(crossings.local_slope(xs, output, near[0]) / LSB)
        result["swing"].append(max(abs(value) for value in output))
        result["ladder"].append(ladder)
        result["offset"].append(near[0] - 4 * k - ladder)
    return result


def read_crossings(path):
    table = codes.read_table(path)
    rows = zip(codes.column(table, "signal"), codes.column(table, "ideal"),
               codes.column(table, "error_lsb"), codes.column(table, "slope_v_per_lsb"))
    found = {int(ideal): (error, slope) for _, ideal, error, slope in rows}
    if sorted(found) != list(range(1, 64)):
        raise MeasurementError(f"{path} does not hold the 63 crossings")
    return found


def read_thresholds(path):
    table = codes.read_table(path)
    values = codes.column(table, "threshold_v")
    if len(values) != crossings.SIGNALS:
        raise MeasurementError(f"{path} holds {len(values)} thresholds, expected {crossings.SIGNALS}")
    return values


def parameter_lines(chain_folder, blocks, temp):
    """name index value lines for the model, from one static chain run and the block runs."""
    found = read_crossings(os.path.join(chain_folder, "crossings.txt"))
    thresholds = read_thresholds(os.path.join(chain_folder, "comparators.txt"))
    preamps = preamp_parameters(codes.read_table(os.path.join(chain_folder, "preamps.txt")))
    slope_mv = 1e3 * sum(abs(slope) for _, slope in found.values()) / len(found)
    lines = [
        ("hold_gain_error_pct", 0, blocks["gain_error_pct"]),
        ("hold_tau_ps", 0, blocks["tau_ps"]),
        ("hold_cap_pf", 0, HOLD_CAP_PF),
        ("temp_c", 0, temp),
        ("switch_open_ps", 0, blocks["t_open_ps"]),
        ("switch_close_ps", 0, blocks["t_close_ps"]),
        ("chain_f3db_mhz", 0, blocks["latch_f3db_mhz"]),
        ("chain_noise_lsb", 0, blocks["chain_noise_lsb"]),
        ("fine_slope_mv", 0, slope_mv),
        ("noise_enable", 0, 1),
    ]
    for k in range(PREAMPS):
        lines += [("preamp_gain", k, preamps["gain"][k]), ("preamp_swing_v", k, preamps["swing"][k]),
                  ("ladder_error_lsb", k, preamps["ladder"][k]), ("preamp_offset_lsb", k, preamps["offset"][k])]
    lines += [("crossing_error_lsb", k, found[k][0]) for k in range(1, 64)]
    lines += [("comparator_offset_v", i, value) for i, value in enumerate(thresholds)]
    return lines


def write_parameters(path, lines):
    with open(path, "w") as handle:
        handle.writelines(f"{name} {index} {value:.9g}\n" for name, index, value in lines)
    return path


def chain_runs(folder, header, netlist):
    """(lowest latch bandwidth over transitions 1 to 32 in MHz, the chain's input-referred
    noise in LSB at x = 32), from the bandwidth bench's sweep and one .noise run after it.
    The bandwidth bench sweeps all 63 and prints how far the halves differ."""
    os.makedirs(folder, exist_ok=True)
    try:
        session = start(folder, bandwidth.deck(header, netlist, ".options klu=0\n"))
        found = bandwidth.sweep(session, bandwidth.LOWER_HALF)
        bandwidth.write_table(os.path.join(folder, "transitions.txt"), found)
        session.command(CHAIN_NOISE)
        session.command("let noise_gain = noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0]")
        session.command("let output_noise_v = noise2.onoise_total")
        noise_gain = session.vector("noise_gain")[0]
        output_noise_v = session.vector("output_noise_v")[0]
    except SpiceError as error:
        raise MeasurementError(f"{error}; see {folder}/run.log") from error
    if not (math.isfinite(noise_gain) and noise_gain > 0 and math.isfinite(output_noise_v)):
        raise MeasurementError(f"{folder}: noise gain {noise_gain}, output noise {output_noise_v} V")
    return bandwidth.figures(found)["latch_f3db_mhz"], output_noise_v / noise_gain / LSB


def block_runs(folder, header, netlist):
    """Track-and-hold with its clock generator, then bandwidth and noise of the chain, at
    the corner with nominal devices."""
    blocks = run_deck(os.path.join(folder, "track_hold"), "fold_adc track-and-hold for the model",
                      header, netlist, deck_body("track_hold.sp"),
                      ["gain_error_pct", "tau_ps", "t_open_ps", "t_close_ps"])
    blocks["latch_f3db_mhz"], blocks["chain_noise_lsb"] = chain_runs(os.path.join(folder, "chain"),
                                                                     header, netlist)
    return blocks


# MODEL RUNS
def run_model(folder, parameters, input_kind, samples, step_ns=STEP_NS, seed=NOISE_SEED,
              cycles=SINE_CYCLES, ramp=(0.5, 1.0)):
    """Compile and run the model bench; returns its table of edges."""
    os.makedirs(folder, exist_ok=True)
    output = os.path.join(folder, f"model_{input_kind}.txt")
    binary = os.path.join(folder, f"model_{input_kind}.vvp")
    amplitude = 0.5 * 10 ** (SINE_DBFS / 20)
    frequency = cycles / SINE_SAMPLES / (PERIOD_NS * 1e-9)
    overrides = [f'-Pmodel_tb.PARAMETERS="{parameters}"', f'-Pmodel_tb.OUTPUT="{output}"',
                 f'-Pmodel_tb.INPUT="{input_kind}"', f"-Pmodel_tb.SAMPLES={samples}",
                 f"-Pmodel_tb.SINE_HZ={frequency!r}", f"-Pmodel_tb.PEAK_V={amplitude!r}",
                 f"-Pmodel_tb.STEP_NS={step_ns!r}", f"-Pmodel_tb.SEED={seed}",
                 f"-Pmodel_tb.RAMP_START={ramp[0]!r}", f"-Pmodel_tb.RAMP_STEP={ramp[1]!r}"]
    build = subprocess.run(["iverilog", "-g2012", "-o", binary, *overrides, *SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasurementError(f"the model does not build: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0 or "FATAL" in run.stdout or "ERROR" in run.stdout:
        raise MeasurementError(f"the model run failed: {(run.stdout + run.stderr).strip()[-400:]}")
    return read_edges(output, samples)


def read_edges(path, samples):
    """(input V, reference code, output code) of each sample: sample n is taken at edge
    n + 1 and its code is read two edges later."""
    table = codes.read_table(path)
    edges = [int(value) for value in codes.column(table, "edge")]
    if edges != list(range(len(edges))) or len(edges) < samples + 3:
        raise MeasurementError(f"{path} holds {len(edges)} edges, expected {samples + 4}")
    vin, reference, output = (codes.column(table, name) for name in ("vin", "reference", "code"))
    return [(vin[n + 1], int(reference[n + 1]), int(output[n + 3])) for n in range(samples)]


def largest_difference(transistor_pairs, model_rows):
    """Largest code difference, sample by sample, of the transistor ramp's (ideal, code)
    pairs and the model's (input, reference, code) rows."""
    if len(transistor_pairs) != len(model_rows) or not model_rows:
        raise MeasurementError(f"{len(transistor_pairs)} transistor samples against {len(model_rows)} of the model")
    return max(abs(code - row[2]) for (_, code), row in zip(transistor_pairs, model_rows))


def sine_sndr(folder, parameters, cycles=SINE_CYCLES, step_ns=STEP_NS):
    rows = run_model(folder, parameters, "sine", SINE_SAMPLES, step_ns=step_ns, cycles=cycles)
    sndr, signal_bin = spectrum.sndr_db([code for _, _, code in rows])
    if signal_bin != cycles:
        raise MeasurementError(f"the model's spectrum peaks in bin {signal_bin}, not {cycles}")
    return sndr


def corner_parameters(folder, header, netlist, temp, blocks, mismatch_seed=None):
    """Parameter file of the model at this corner. With a seed, the static chain run draws
    that fixed mismatch sample in a header of its own; the other blocks stay nominal."""
    name = "nominal"
    chain_header = header
    if mismatch_seed is not None:
        name = f"mismatch_seed_{mismatch_seed}"
        chain_header = mismatch_header(header, os.path.join(folder, f"header_{name}.spice"), mismatch_seed)
    chain_folder = os.path.join(folder, f"chain_{name}")
    run_offset(chain_folder, chain_header, netlist)
    return write_parameters(os.path.join(folder, f"parameters_{name}.txt"),
                            parameter_lines(chain_folder, blocks, temp))


# LONG RECORDS
# Linearity from a slow ramp of 1/64 LSB steps, and SNDR against input frequency with
# coherent cycle counts up to 50 MHz, on the fixed mismatch draw.
RECORD_CYCLES = (197, 401, 821, 1229, 1637, 2039)
FINE_STEP = 1 / 64
FINE_START = -0.5


def records(folder, parameters):
    figures = {}
    samples = int(65 / FINE_STEP)
    rows = run_model(os.path.join(folder, "fine_ramp"), parameters, "ramp", samples,
                     ramp=(FINE_START, FINE_STEP))
    found = linearity.transitions(FINE_START, FINE_STEP, [code for _, _, code in rows])
    result, dnl, inl = linearity.figures(found)
    figures.update(result)
    with open(os.path.join(folder, "linearity.txt"), "w") as handle:
        handle.write("code dnl_lsb inl_lsb\n")
        handle.writelines(f"{k + 1} {dnl[k] if k < len(dnl) else 0:.4f} {inl[k]:.4f}\n" for k in range(len(inl)))
    with open(os.path.join(folder, "sndr.txt"), "w") as handle:
        handle.write("frequency_mhz sndr_db enob\n")
        for cycles in RECORD_CYCLES:
            frequency = cycles / SINE_SAMPLES / (PERIOD_NS * 1e-9)
            sndr = sine_sndr(os.path.join(folder, f"sine_{cycles}"), parameters, cycles)
            handle.write(f"{frequency / 1e6:.3f} {sndr:.3f} {spectrum.enob(sndr):.3f}\n")
            figures[f"sndr_{round(frequency / 1e6)}mhz_db"] = sndr
    return figures


def main(argv):
    if argv not in ([], ["records"]):
        raise SystemExit("usage: model.py [records]")
    try:
        header, netlist, folder, _, temp = signoff_environment()
    except SpiceError as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 2
    try:
        blocks = block_runs(os.path.join(folder, "blocks"), header, netlist)
        mismatched = corner_parameters(folder, header, netlist, temp, blocks, MISMATCH_SEED)
        if argv == ["records"]:
            print_figures(records(folder, mismatched))
            return 0
        sndr = sine_sndr(os.path.join(folder, "sine_mismatch"), mismatched, step_ns=GATED_STEP_NS)
        figures = {"sndr_db": sndr, "enob": spectrum.enob(sndr)}
    except (MeasurementError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    figures["chain_noise_lsb"] = blocks["chain_noise_lsb"]
    figures["chain_f3db_mhz"] = blocks["latch_f3db_mhz"]
    figures["hold_tau_ps"] = blocks["tau_ps"]
    # The chain's sweep runs ngspice inside this process, the other runs in children.
    figures["cpu_seconds"] = round(sum(usage.ru_utime + usage.ru_stime for usage in
                                       (resource.getrusage(resource.RUSAGE_SELF),
                                        resource.getrusage(resource.RUSAGE_CHILDREN))), 1)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
