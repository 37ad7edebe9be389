import os
import re
import resource
import sys

import codes
from convert import converter_deck
from spice_session import SpiceError, run_batch, signoff_environment

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BACKEND = os.path.join(ROOT, "build", "rtl", "backend_cosim_wake.vvp")
PERIOD = 10e-9
EDGE = 200e-12

# WAKE-UP
# EN rises 3 ns before a rising clock edge, with the converter off at the operating point.
# The input steps between code centres near each end and mid scale, one level a sample.
EN_RISE = 2.2 * PERIOD
CYCLES = 20                               # rising edges after EN that the run reaches
LEVELS = (1.5, 62.5, 31.5)                # code centres, in turn
TOLERANCE = 1                             # LSB
WAKE_SAVED = (["v(clk)", "v(en)", "v(vinp_src)", "v(vinn_src)", "v(valid)", "v(over)", "v(under)"]
              + [f"v(code{bit})" for bit in range(codes.CODE_BITS)])

# OFF CURRENT
# EN low throughout. The clock is stopped for the first five cycles and runs for the next five.
OFF_CYCLES = 5
CLOCK_START = (OFF_CYCLES + 0.5) * PERIOD
OFF_SAVED = ["v(clk)", "v(en)"]

# With EN low the comparators sit in reset and their output latches hold, so the operating
# point would rest each latch on its balance point, which draws about 25 uA a latch and which
# noise resolves at once on a real part. The latches start from a defined state instead.
LATCH_START = ".ic " + " ".join(
    [f"v(fine{signal})=0" for signal in range(16)] + [f"v(coarse{number})=0" for number in range(6)]) + "\n"


class WakeError(Exception):
    pass


def wake_deck(header, netlist, vdd):
    levels = [LEVELS[n % len(LEVELS)] * codes.LSB - 0.5 for n in range(CYCLES + 4)]
    points = [(0.0, levels[0])]
    for n, vd in enumerate(levels[1:]):
        change = PERIOD / 2 + n * PERIOD + 1e-9
        points += [(change, points[-1][1]), (change + EDGE, vd)]
    plus = " ".join(f"{t:.4e} {0.9 + vd / 2:.6f}" for t, vd in points)
    minus = " ".join(f"{t:.4e} {0.9 - vd / 2:.6f}" for t, vd in points)
    stimulus = (LATCH_START + f"ven en_src 0 pwl(0 0 {EN_RISE:.4e} 0 {EN_RISE + EDGE:.4e} {vdd})\n"
                "vtest_mode test_mode 0 0\nvstrobe strobe 0 0\n"
                f"vinp_src vinp_src 0 pwl({plus})\nvinn_src vinn_src 0 pwl({minus})\n")
    stop = first_edge_after(EN_RISE) + (CYCLES - 1) * PERIOD + 0.95 * PERIOD
    return converter_deck("fold_adc wake-up from EN", header, netlist, PERIOD, stimulus, stop,
                          WAKE_SAVED, "wake.txt", backend=BACKEND)


def first_edge_after(time):
    """Rising edges of the harness clock sit at PERIOD / 2 + n PERIOD."""
    count = int((time - PERIOD / 2) // PERIOD) + 1
    return PERIOD / 2 + count * PERIOD


def off_deck(header, netlist):
    window = OFF_CYCLES * PERIOD
    stimulus = LATCH_START + "ven en_src 0 0\nvtest_mode test_mode 0 0\nvstrobe strobe 0 0\n" \
               "vinp_src vinp_src 0 0.9\nvinn_src vinn_src 0 0.9\n"
    measures = (f"meas tran stopped_current avg i(vdd) from=0 to={window:.4e}\n"
                f"meas tran running_current avg i(vdd) from={CLOCK_START + 0.5 * PERIOD:.4e} "
                f"to={CLOCK_START + (OFF_CYCLES + 0.5) * PERIOD:.4e}\n"
                "print stopped_current\nprint running_current")
    stop = CLOCK_START + (OFF_CYCLES + 0.5) * PERIOD
    return converter_deck("fold_adc current with EN low", header, netlist, PERIOD, stimulus, stop,
                          OFF_SAVED, "off.txt", measures, ["i(vdd)"], backend=BACKEND,
                          clock_start=CLOCK_START)


# MEASUREMENT
def wake_figures(table, vdd, cycles=CYCLES, levels=LEVELS, tolerance=TOLERANCE):
    """First cycle after EN's rise from which VALID is high and every code is within the
    tolerance to the end of the run; cycle n is the n-th rising clock edge after EN crosses
    half the supply, and its code is the one registered on that edge."""
    times = codes.column(table, "time")
    clock = codes.column(table, "v(clk)")
    enable = codes.column(table, "v(en)")
    valid = codes.column(table, "v(valid)")
    flags = [codes.column(table, "v(over)"), codes.column(table, "v(under)")]
    vinp = codes.column(table, "v(vinp_src)")
    vinn = codes.column(table, "v(vinn_src)")
    bits = [codes.column(table, f"v(code{bit})") for bit in range(codes.CODE_BITS)]
    half = vdd / 2
    rises = codes.rising_edges(times, enable, half)
    if len(rises) != 1:
        raise codes.MeasurementError(f"EN rises {len(rises)} times, expected once")
    if min(enable[:2]) > half:
        raise codes.MeasurementError("EN is high at the start")
    edges = codes.rising_edges(times, clock, half)
    before = [edge for edge in edges if edge <= rises[0]]
    after = [edge for edge in edges if edge > rises[0]]
    if len(before) < codes.LATENCY:
        raise codes.MeasurementError(f"only {len(before)} clock edges before EN rises")
    if len(after) < cycles:
        raise codes.MeasurementError(f"{len(after)} clock edges after EN rises, expected {cycles}")
    period = after[1] - after[0]
    sampled = before[-codes.LATENCY:] + after

    def high(values, at):
        return codes.value_at(times, values, at) > half

    good, first_valid, held_errors = [], None, 0
    for cycle in range(1, cycles + 1):
        read = after[cycle - 1] + 0.9 * period
        edge = sampled[cycle - 1]
        ideal = codes.ideal_code(codes.value_at(times, vinp, edge) - codes.value_at(times, vinn, edge))
        code = sum(high(bits[bit], read) << bit for bit in range(codes.CODE_BITS))
        is_valid = high(valid, read)
        if is_valid and first_valid is None:
            first_valid = cycle
        if not is_valid and (code != 0 or any(high(flag, read) for flag in flags)):
            held_errors += 1
        good.append(is_valid and abs(code - ideal) <= tolerance)
    if {codes.ideal_code(level * codes.LSB - 0.5) for level in levels} != {
            codes.ideal_code(codes.value_at(times, vinp, edge) - codes.value_at(times, vinn, edge))
            for edge in sampled[:cycles]}:
        raise codes.MeasurementError("the input does not visit every level")
    wake = cycles + 1
    for cycle in range(cycles, 0, -1):
        if not good[cycle - 1]:
            break
        wake = cycle
    return {"wake_up_cycles": wake, "valid_cycle": first_valid if first_valid else cycles + 1,
            "held_output_errors": held_errors, "cycles_run": cycles}


def off_figures(text):
    """Mean VDD currents in uA, with the clock stopped and running, from the log."""
    figures = {}
    for name, figure in (("stopped_current", "off_current_ua"), ("running_current", "off_current_clock_ua")):
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise codes.MeasurementError(f"{len(found)} values of {name} in the log, expected one")
        try:
            figures[figure] = -float(found[0]) * 1e6
        except ValueError as error:
            raise codes.MeasurementError(f"unreadable {name}: {found[0]!r}") from error
    return figures


def main(argv):
    if len(argv) != 1 or argv[0] not in ("wake", "off"):
        raise SystemExit("usage: wake.py wake|off")
    try:
        header, netlist, folder, vdd, _ = signoff_environment()
    except SpiceError as error:
        print(f"wake.py: {error}", file=sys.stderr)
        return 2
    if not os.path.exists(BACKEND):
        print(f"wake.py: {BACKEND} is missing; run make first", file=sys.stderr)
        return 2

    deck = wake_deck(header, netlist, vdd) if argv[0] == "wake" else off_deck(header, netlist)
    try:
        text = run_batch(folder, deck)
    except SpiceError as error:
        print(f"wake.py: {error}", file=sys.stderr)
        return 1
    try:
        figures = codes.run_counts(text)
        if argv[0] == "wake":
            figures.update(wake_figures(codes.read_table(os.path.join(folder, "wake.txt")), vdd))
        else:
            figures.update(off_figures(text))
    except codes.MeasurementError as error:
        print(f"wake.py: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_seconds"] = round(usage.ru_utime + usage.ru_stime, 1)
    codes.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
