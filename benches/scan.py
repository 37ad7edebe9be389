import os
import resource
import sys

import codes
from codes import MeasurementError, column, rising_edges, value_at
from convert import BACKEND, converter_deck
from spice_session import SpiceError, run_batch, signoff_environment

# TEST SEQUENCE
PERIOD = 10e-9
POINTS = [1, 63, 32.5]          # x, the two trim points and mid scale
LEAD_IN = 32.5                  # x before the first point
FIRST_STROBE = 3                # rising CLK edge, edge 0 at period / 2
INPUT_EDGE = 200e-12
STROBE_EDGE = 100e-12

# SCAN REGISTER
# Scan bit k is fine k below 16 and coarse k - 16 above.
LATCHES = [f"v(fine{bit})" for bit in range(16)] + [f"v(coarse{bit})" for bit in range(6)]
SCAN_BITS = len(LATCHES)
SPACING = SCAN_BITS             # edges from one strobe to the next: the strobe and 21 shifts
CAPTURE_LAG = 1                 # edges from the comparator register load to the strobe
SAMPLE_LAG = 2                  # edges from the sampling edge to the strobe
LATCH_READ = 0.25               # periods after the register load
SCAN_READ = 0.9                 # periods after the shift edge
SAVED = ["v(clk)", "v(strobe)", "v(scan_out)", "v(vinp_src)", "v(vinn_src)"] + LATCHES


def edge_time(edge, period=PERIOD):
    return period / 2 + edge * period


def strobe_edges(points=POINTS, first=FIRST_STROBE):
    return [first + number * SPACING for number in range(len(points))]


def input_source(points=POINTS, lead_in=LEAD_IN, first=FIRST_STROBE, period=PERIOD):
    """Differential DC levels. Each point is stepped 1 ns after the edge before the
    sampling edge that its strobe captures, while the track-and-hold still holds."""
    levels = [(x * codes.LSB + codes.FULL_SCALE_LOW) for x in [lead_in] + list(points)]
    points_pwl = [(0.0, levels[0])]
    for level, strobe in zip(levels[1:], strobe_edges(points, first)):
        change = edge_time(strobe - SAMPLE_LAG - 1, period) + 1e-9
        points_pwl += [(change, points_pwl[-1][1]), (change + INPUT_EDGE, level)]
    plus = " ".join(f"{t:.4e} {0.9 + vd / 2:.6f}" for t, vd in points_pwl)
    minus = " ".join(f"{t:.4e} {0.9 - vd / 2:.6f}" for t, vd in points_pwl)
    return f"vinp_src vinp_src 0 pwl({plus})\nvinn_src vinn_src 0 pwl({minus})\n"


def strobe_source(points=POINTS, first=FIRST_STROBE, period=PERIOD):
    """High from the falling CLK edge before each strobe edge to the one after it."""
    pwl = ["0 0"]
    for strobe in strobe_edges(points, first):
        rise, fall = strobe * period, (strobe + 1) * period
        pwl += [f"{rise:.4e} 0", f"{rise + STROBE_EDGE:.4e} {{vdd}}",
                f"{fall:.4e} {{vdd}}", f"{fall + STROBE_EDGE:.4e} 0"]
    return f"vstrobe strobe 0 pwl({' '.join(pwl)})\n"


def stop_time(points=POINTS, first=FIRST_STROBE, period=PERIOD):
    last_shift = strobe_edges(points, first)[-1] + SCAN_BITS - 1
    return edge_time(last_shift + 1, period)


def deck(header, netlist, points=POINTS, lead_in=LEAD_IN, first=FIRST_STROBE, period=PERIOD):
    stimulus = (f"ven en_src 0 {{vdd}}\nvtest_mode test_mode 0 {{vdd}}\n{strobe_source(points, first, period)}"
                f"{input_source(points, lead_in, first, period)}")
    return converter_deck("fold_adc scan readout", header, netlist, period, stimulus,
                          stop_time(points, first, period), SAVED, "scan.txt")


# MEASUREMENT
def logic_level(value, high):
    """1 or 0, or None between 20 and 80 % of the supply."""
    if value >= 0.8 * high:
        return 1
    if value <= 0.2 * high:
        return 0
    return None


def readout(table, expected):
    """(strobe edge time, latch levels, shifted bits) of every strobe, each list in scan
    bit order. The latches are read between the comparator register load that the strobe
    captures and the next decision."""
    times = column(table, "time")
    clock = column(table, "v(clk)")
    strobe = column(table, "v(strobe)")
    scan = column(table, "v(scan_out)")
    latches = [column(table, name) for name in LATCHES]
    high = max(clock)
    if high < 1.0:
        raise MeasurementError("the clock never rises")
    edges = rising_edges(times, clock, high / 2)
    if len(edges) < 2:
        raise MeasurementError(f"only {len(edges)} clock edges")
    period = sorted(b - a for a, b in zip(edges, edges[1:]))[(len(edges) - 1) // 2]

    strobed = [index for index, edge in enumerate(edges)
               if value_at(times, strobe, edge) > high / 2]
    if len(strobed) != expected:
        raise MeasurementError(f"{len(strobed)} strobes at a rising clock edge, "
                               f"expected {expected}")

    results = []
    for index in strobed:
        if index < CAPTURE_LAG:
            raise MeasurementError(f"strobe at {edges[index] * 1e9:.2f} ns "
                                   "has no conversion before it")
        load = edges[index - CAPTURE_LAG] + LATCH_READ * period
        latched = [logic_level(value_at(times, latch, load), high) for latch in latches]
        shifted = []
        for bit in range(SCAN_BITS):
            shift = index + bit
            if shift >= len(edges) or (bit > 0 and shift in strobed):
                break
            read = edges[shift] + SCAN_READ * period
            if read > times[-1]:
                break
            shifted.append(logic_level(value_at(times, scan, read), high))
        if len(shifted) < SCAN_BITS:
            raise MeasurementError(f"strobe at {edges[index] * 1e9:.2f} ns: "
                                   f"{len(shifted)} of {SCAN_BITS} bits shifted out")
        results.append((edges[index], latched, shifted))
    return results


def figures(results):
    """An undecided level on either side counts as a mismatch."""
    mismatched = sum(1 for _, latched, shifted in results for latch, bit in zip(latched, shifted)
                     if latch is None or bit is None or latch != bit)
    return {"mismatched_bits": mismatched, "bits_compared": SCAN_BITS * len(results),
            "strobes": len(results)}


def bit_string(levels):
    return "".join("x" if level is None else str(level) for level in levels)


def write_bits(path, results):
    with open(path, "w") as handle:
        handle.write("strobe_ns latches_bit0_first scan_bit0_first\n")
        for time, latched, shifted in results:
            handle.write(f"{time * 1e9:.2f} {bit_string(latched)} {bit_string(shifted)}\n")


def main(argv):
    if argv:
        raise SystemExit("usage: scan.py")
    try:
        header, netlist, folder, _, _ = signoff_environment()
    except SpiceError as error:
        print(f"scan.py: {error}", file=sys.stderr)
        return 2
    if not os.path.exists(BACKEND):
        print(f"scan.py: {BACKEND} is missing; run make first", file=sys.stderr)
        return 2

    try:
        text = run_batch(folder, deck(header, netlist))
    except SpiceError as error:
        print(f"scan.py: {error}", file=sys.stderr)
        return 1

    try:
        counts = codes.run_counts(text)
        results = readout(codes.read_table(os.path.join(folder, "scan.txt")), len(POINTS))
    except MeasurementError as error:
        print(f"scan.py: {error}", file=sys.stderr)
        return 1
    write_bits(os.path.join(folder, "scan_bits.txt"), results)
    values = figures(results)
    values.update(counts)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["cpu_seconds"] = round(usage.ru_utime + usage.ru_stime, 1)
    codes.print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
