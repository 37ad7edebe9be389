import os
import resource
import sys

import crossings
from codes import MeasurementError, print_figures
from spice_session import SpiceError, signoff_environment, start

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIGNALS = crossings.SIGNALS
PREAMPS = 17
WINDOW = 0.05            # V each side of zero in which every comparator must flip
STEPS = 9                # bisection steps, 0.2 mV
SOURCE_OHMS = 1500       # about the ring's output resistance
READ_AT = 3.5e-9         # 3 ns into the first evaluation

DECK = """fold_adc static chain crossings and fine comparator offsets
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/chain.inc
.include @ROOT@/benches/direct_input.inc

* SLOW DIFFERENTIAL RAMP
* A ramp of 1 LSB/us replaces a DC sweep, which under the kit's HSPICE compatibility mode
* solves a fresh operating point at every point. The chain settles in a few ns, so the ramp
* lags it by under 0.01 LSB. Points come every 0.2 LSB at most.
vcm cm 0 0.9
vd d 0 pwl(0 -0.53125 68u 0.53125)
einp vinp_src cm d 0 0.5
einn vinn_src cm d 0 -0.5

* FINE COMPARATORS
* The 16 comparators of a fine row on inputs of their own. Their clock starts late, so
* they stay in reset through the ramp.
vcm_fine cm_fine 0 1.05
vclk clk_src 0 pulse(0 {vdd} 1 100p 100p 4.9n 10n)
rclk clk_src clkcmp 50
cw_clkcmp clkcmp 0 50f
@COMPARATORS@
.save v(d) @SIGNALS@ @OUTPUTS@ @PREAMPS@
.options klu
* Plain Newton from the initial guess never converges on this chain, and gmin stepping takes
* about 350 iterations, so every operating point goes straight to source stepping (about 150).
.options noopiter gminsteps=0
"""


def comparator_lines():
    lines = []
    for signal in range(SIGNALS):
        lines += [f"vth{signal} th{signal} cm_fine dc 0",
                  f"rthp{signal} th{signal} cin{signal}p {SOURCE_OHMS}",
                  f"rthn{signal} cm_fine cin{signal}n {SOURCE_OHMS}",
                  f"xcmp{signal} vdd 0 cin{signal}p cin{signal}n clkcmp vdd cout{signal} coutb{signal} comparator",
                  f"cw_cout{signal} cout{signal} 0 10f"]
    return "\n".join(lines)


def deck(header, netlist):
    signals = " ".join(f"v(s{signal}p) v(s{signal}n)" for signal in range(SIGNALS))
    outputs = " ".join(f"v(cout{signal})" for signal in range(SIGNALS))
    text = DECK.replace("@COMPARATORS@", comparator_lines()).replace("@SIGNALS@", signals)
    preamps = " ".join(f"v(p{k}p) v(p{k}n) v(xchain.tap{k})" for k in range(PREAMPS))
    text = text.replace("@OUTPUTS@", outputs).replace("@PREAMPS@", preamps).replace("@HEADER@", header).replace("@NETLIST@", netlist)
    return text.replace("@ROOT@", ROOT) + ".end\n"


def write_columns(path, table):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        handle.writelines(" ".join(f"{table[name][row]:.6e}" for name in names) + "\n"
                          for row in range(len(table["v(d)"])))


def thresholds(decide, count=SIGNALS, window=WINDOW, steps=STEPS):
    """Input of each comparator at which it flips, by bisection of all of them together.
    decide(inputs) gives, for each comparator, whether it reads INP above INN."""
    low, high = [-window] * count, [window] * count
    if any(decide(low)) or not all(decide(high)):
        below, above = decide(low), decide(high)
        stuck = [n for n in range(count) if below[n] or not above[n]]
        raise MeasurementError(f"comparators {stuck} do not flip within +-{window * 1e3:g} mV")
    for _ in range(steps):
        middle = [(a + b) / 2 for a, b in zip(low, high)]
        for n, flipped in enumerate(decide(middle)):
            if flipped:
                high[n] = middle[n]
            else:
                low[n] = middle[n]
    return [(a + b) / 2 for a, b in zip(low, high)]


class Bank:
    def __init__(self, session, vdd):
        self.spice = session
        self.vdd = vdd

    def decide(self, inputs):
        for signal, value in enumerate(inputs):
            self.spice.command(f"alter vth{signal} dc={value:.7f}")
        self.spice.command(f"tran 20p {READ_AT:.4g} 0 50p")
        return [self.spice.vector(f"cout{signal}")[-1] > self.vdd / 2 for signal in range(SIGNALS)]


def main():
    try:
        header, netlist, folder, vdd, _ = signoff_environment()
    except SpiceError as error:
        print(f"offset.py: {error}", file=sys.stderr)
        return 2

    try:
        session = start(folder, deck(header, netlist))

        # CROSSINGS
        session.command("tran 10n 68u 0 200n")
        table = {"v(d)": session.vector("v(d)")}
        common = []
        for signal in range(SIGNALS):
            plus, minus = session.vector(f"v(s{signal}p)"), session.vector(f"v(s{signal}n)")
            table[f"s{signal}"] = [p - m for p, m in zip(plus, minus)]
            common += [(p + m) / 2 for p, m in zip(plus, minus)]
        found = crossings.crossing_list(table)
        preamps = {"v(d)": table["v(d)"]}
        for k in range(PREAMPS):
            plus, minus = session.vector(f"v(p{k}p)"), session.vector(f"v(p{k}n)")
            preamps[f"p{k}"] = [p - m for p, m in zip(plus, minus)]
            preamps[f"tap{k}"] = session.vector(f"v(xchain.tap{k})")
        write_columns(os.path.join(folder, "preamps.txt"), preamps)
        write_columns(os.path.join(folder, "fine_signals.txt"), table)
        with open(os.path.join(folder, "crossings.txt"), "w") as handle:
            handle.write("signal ideal error_lsb slope_v_per_lsb\n")
            handle.writelines(f"{s} {i} {e:.6f} {k:.6e}\n" for s, i, e, k in found)

        # COMPARATOR OFFSETS
        # At the fine signals' own common mode, with the clock running. Every decision starts
        # from an operating point in reset, so the first edge comes after only 0.5 ns.
        fine_cm = sum(common) / len(common)
        session.command(f"alter vcm_fine dc={fine_cm:.5f}")
        session.command(f"alter @vclk[pulse] = [ 0 {vdd} 0.5n 100p 100p 4.9n 10n ]")
        offsets = thresholds(Bank(session, vdd).decide)
        with open(os.path.join(folder, "comparators.txt"), "w") as handle:
            handle.write("signal threshold_v\n")
            handle.writelines(f"{s} {v:.7f}\n" for s, v in enumerate(offsets))
    except (SpiceError, MeasurementError) as error:
        print(f"offset.py: {error}; see {folder}/run.log", file=sys.stderr)
        return 1

    figures = crossings.figures([error for _, _, error, _ in found])
    figures.update(crossings.transition_figures(found, offsets))
    try:
        figures.update(crossings.end_figures(crossings.end_crossings(preamps)))
    except MeasurementError as error:
        print(f"offset.py: {error}", file=sys.stderr)
        return 1
    figures["fine_common_mode_v"] = fine_cm
    usage = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_seconds"] = round(usage.ru_utime + usage.ru_stime, 1)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
