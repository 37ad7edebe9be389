"""Chain bandwidth at every transition: preamp input to the fine comparator that crosses
there, at its input pins and at its latch input.

Each fine comparator decides at its own transitions, and the chain's bandwidth differs
from one transition to the next (a preamp on taps k and 16 - k loads two taps of the
ladder, a preamp at mid scale one). The bench therefore sets the input on each of the 63
transitions in turn, runs .ac there, and prints the lowest -3 dB frequency of each kind with
the transition where it is lowest. The circuit is benches/bandwidth.inc.
"""
import math
import os
import resource
import sys

from codes import FULL_SCALE_LOW, LSB, MeasurementError, print_figures
from spice_session import SpiceError, signoff_environment, start

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TRANSITIONS = range(1, 64)
# The chain is mirror-symmetric about x = 32, which the full sweep shows in
# mirror_difference_pct; a run that needs only the lowest figure may take the lower half.
LOWER_HALF = range(1, 33)
SIGNALS = 16              # fine signals; s(k) crosses at every x with x mod 16 = k
AC = "ac dec 40 1meg 1g"   # the chain falls 3 dB between 90 and 180 MHz; no fall by 1 GHz fails
STATED_X = 32             # the input the circuit is written at, and the .noise input of the model


def input_volts(x):
    """Differential input at transition x."""
    return FULL_SCALE_LOW + x * LSB


def crossing_signal(x):
    """The fine signal, and so the fine comparator, that crosses at transition x."""
    if x not in TRANSITIONS:
        raise MeasurementError(f"x = {x} is not a transition")
    return x % SIGNALS


def corner_frequency(frequencies, gains):
    """-3 dB frequency: where the gain first falls to 1/sqrt(2) of its value at the lowest
    frequency, interpolated in log frequency and log gain."""
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise MeasurementError(f"{len(frequencies)} frequencies against {len(gains)} gains")
    if any(not math.isfinite(value) or value <= 0 for value in list(frequencies) + list(gains)):
        raise MeasurementError("a frequency or gain is not a positive number")
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise MeasurementError("the frequencies do not rise")
    corner = gains[0] / math.sqrt(2)
    for index in range(1, len(gains)):
        if gains[index] <= corner:
            f0, f1 = math.log(frequencies[index - 1]), math.log(frequencies[index])
            g0, g1 = math.log(gains[index - 1]), math.log(gains[index])
            return math.exp(f0 + (math.log(corner) - g0) / (g1 - g0) * (f1 - f0))
    raise MeasurementError(f"the gain does not fall 3 dB below {frequencies[-1]:.3g} Hz")


def lowest(by_transition):
    """(value, transition) of the lowest value in a {transition: value} map."""
    if not by_transition:
        raise MeasurementError("no transition was measured")
    x = min(by_transition, key=lambda key: (by_transition[key], key))
    return by_transition[x], x


def deck(header, netlist, options=""):
    return (f"fold_adc chain bandwidth at every transition\n.include {header}\n.include {netlist}\n"
            f".include {ROOT}/benches/bandwidth.inc\n{options}.end\n")


def measure(session, x):
    """(-3 dB frequency to the comparator input, to its latch input) at transition x, in Hz."""
    signal = crossing_signal(x)
    session.command(f"alter vd dc = {input_volts(x)!r}")
    session.command(AC)
    session.command("let bw_frequency = real(frequency)")
    session.command(f"let bw_input = abs(v(s{signal}p) - v(s{signal}n))")
    session.command(f"let bw_latch = abs(v(xfine{signal}.amp_p) - v(xfine{signal}.amp_n))")
    frequencies = session.vector("bw_frequency")
    found = [corner_frequency(frequencies, session.vector(name)) for name in ("bw_input", "bw_latch")]
    session.command("destroy all")
    return found[0], found[1]


def sweep(session, transitions=TRANSITIONS):
    """{x: (input Hz, latch Hz)} over the transitions; the input is left at STATED_X."""
    found = {x: measure(session, x) for x in transitions}
    session.command(f"alter vd dc = {input_volts(STATED_X)!r}")
    return found


def figures(found):
    """Lowest of each kind in MHz, with its transition, and the largest difference between a
    transition and its mirror about x = 32, in per cent of the lower."""
    f3db, f3db_x = lowest({x: pair[0] for x, pair in found.items()})
    latch, latch_x = lowest({x: pair[1] for x, pair in found.items()})
    result = {"f3db_mhz": f3db / 1e6, "f3db_x": f3db_x,
              "latch_f3db_mhz": latch / 1e6, "latch_f3db_x": latch_x}
    mirrored = [(pair, found[64 - x]) for x, pair in found.items() if x < 32 and 64 - x in found]
    if mirrored:
        result["mirror_difference_pct"] = max(100 * abs(a - b) / min(a, b)
                                              for first, second in mirrored
                                              for a, b in zip(first, second))
    return result


def write_table(path, found):
    with open(path, "w") as handle:
        handle.write("x signal f3db_mhz latch_f3db_mhz\n")
        handle.writelines(f"{x} {crossing_signal(x)} {pair[0] / 1e6:.3f} {pair[1] / 1e6:.3f}\n"
                          for x, pair in sorted(found.items()))


def main(argv):
    if argv:
        raise SystemExit("usage: bandwidth.py")
    try:
        header, netlist, folder, _, _ = signoff_environment()
    except SpiceError as error:
        print(f"bandwidth.py: {error}", file=sys.stderr)
        return 2
    try:
        session = start(folder, deck(header, netlist))
        found = sweep(session)
        write_table(os.path.join(folder, "transitions.txt"), found)
        result = figures(found)
    except (SpiceError, MeasurementError) as error:
        print(f"bandwidth.py: {error}; see {folder}/run.log", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_SELF)
    result["cpu_seconds"] = round(usage.ru_utime + usage.ru_stime, 1)
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
