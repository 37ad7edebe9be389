import math
import sys

LSB = 0.015625            # V of differential input
FULL_SCALE_LOW = -0.5     # V, x = 0
LATENCY = 2               # cycles from the sampling edge to the registered code
CODE_BITS = 6


class MeasurementError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def column(table, name):
    if name not in table:
        raise MeasurementError(f"no column {name}; the file has {', '.join(table)}")
    return table[name]


def value_at(times, values, at):
    """Linear interpolation of a waveform at one time."""
    if not times[0] <= at <= times[-1]:
        raise MeasurementError(f"time {at:.4g} s is outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = 0.0 if span == 0 else (at - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def rising_edges(times, values, level):
    """Times at which a waveform rises through a level."""
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            share = (level - before) / (after - before)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def ideal_code(vd):
    x = (vd - FULL_SCALE_LOW) / LSB
    return min(max(math.floor(x), 0), 2**CODE_BITS - 1)


def samples(table, start):
    """(ideal code, output code) of each sampling edge after start whose code is read in time."""
    times = column(table, "time")
    clock = column(table, "v(clk)")
    vinp = column(table, "v(vinp_src)")
    vinn = column(table, "v(vinn_src)")
    bits = [column(table, f"v(code{bit})") for bit in range(CODE_BITS)]
    high = max(clock)
    if high < 1.0:
        raise MeasurementError("the clock never rises")
    edges = rising_edges(times, clock, high / 2)
    if len(edges) < LATENCY + 2:
        raise MeasurementError(f"only {len(edges)} clock edges")
    period = sorted(b - a for a, b in zip(edges, edges[1:]))[len(edges) // 2 - 1]
    pairs = []
    for edge in edges:
        if edge < start:
            continue
        read = edge + (LATENCY + 1) * period - 0.1 * period
        if read > times[-1]:
            break
        vd = value_at(times, vinp, edge) - value_at(times, vinn, edge)
        code = sum((value_at(times, bits[bit], read) > high / 2) << bit for bit in range(CODE_BITS))
        pairs.append((ideal_code(vd), code))
    return pairs


def ramp_figures(pairs, expected):
    if len(pairs) != expected:
        raise MeasurementError(f"{len(pairs)} samples decoded, expected {expected}")
    error = max(abs(code - ideal) for ideal, code in pairs)
    missing = len(set(range(2**CODE_BITS)) - {code for _, code in pairs})
    return {"code_error_lsb": error, "missing_codes": missing, "samples_decoded": len(pairs)}


def step_figures(pairs, expected):
    if len(pairs) != expected:
        raise MeasurementError(f"{len(pairs)} samples decoded, expected {expected}")
    if {ideal for ideal, _ in pairs} != {0, 2**CODE_BITS - 1}:
        raise MeasurementError("the input does not step between the first and last codes")
    error = max(abs(code - ideal) for ideal, code in pairs)
    return {"code_error_lsb": error, "samples_decoded": len(pairs)}


def sine_figures(pairs, least):
    if len(pairs) < least:
        raise MeasurementError(f"{len(pairs)} samples decoded, expected at least {least}")
    error = max(abs(code - ideal) for ideal, code in pairs)
    return {"code_error_lsb": error, "samples_decoded": len(pairs)}


def run_counts(text):
    """Newton iterations, time points and rejected time points of the transient, from the
    rusage report in an ngspice log."""
    names = {"Transient iterations": "newton_iterations", "Transient timepoints": "time_points",
             "Rejected timepoints": "rejected_points"}
    counts = {}
    for line in text.splitlines():
        name, _, value = line.partition("=")
        if name.strip() in names:
            try:
                counts[names[name.strip()]] = int(value)
            except ValueError as error:
                raise MeasurementError(f"unreadable count in '{line.strip()}'") from error
    missing = [name for name in names.values() if name not in counts]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} in the log")
    return counts


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:g}")


def main(argv):
    if len(argv) != 4 or argv[0] not in ("ramp", "sine"):
        raise SystemExit("usage: codes.py ramp|sine TABLE RESET_RELEASE_S SAMPLES")
    mode, path, start, count = argv[0], argv[1], float(argv[2]), int(argv[3])
    try:
        pairs = samples(read_table(path), start)
        figures = ramp_figures(pairs, count) if mode == "ramp" else sine_figures(pairs, count)
    except MeasurementError as error:
        print(f"codes.py: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
