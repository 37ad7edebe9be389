import math
import os

from codes import LSB, FULL_SCALE_LOW, MeasurementError, column, read_table, rising_edges, value_at
from spice_session import run_batch

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIGNALS = 16
COARSE_PREAMPS = (0, 2, 6, 10, 14, 16)
INPUT_X = 8.5            # code centre next to the coarse threshold at x = 8
SLOPE_X = (8.0, 9.0)     # the transitions either side of it
SLOPE_SIGNALS = (8, 9)
PERIOD = 10e-9
FIRST_EDGE = 1e-9
EDGES = 2
READ_FROM = 1            # the first evaluation follows the operating point, so it is not read
MAX_STEP = 100e-12
STOP = FIRST_EDGE + (EDGES - 1) * PERIOD + 1e-9

DECK = """fold_adc coarse comparator kickback onto the fine signals
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/chain.inc
.include @ROOT@/benches/direct_input.inc

* INPUT
vcm cm 0 0.9
vd d 0 dc @INPUT@
einp vinp_src cm d 0 0.5
einn vinn_src cm d 0 -0.5

* CLOCKS
* The converter's comparator clock line is split in two, so the coarse half can be held in reset.
vclk_fine clk_fine_src 0 pulse(0 {vdd} @FIRST_EDGE@ 100p 100p 4.9n @PERIOD@)
rclk_fine clk_fine_src clk_fine 50
cw_clk_fine clk_fine 0 36f
vclk_coarse clk_coarse_src 0 pulse(0 {vdd} @FIRST_EDGE@ 100p 100p 4.9n @PERIOD@)
rclk_coarse clk_coarse_src clk_coarse 50
cw_clk_coarse clk_coarse 0 14f

@COMPARATORS@
.ic @INITIAL@
.save v(clk_fine) @SAVED@
.options klu
* Plain Newton from the initial guess never converges on this chain, so every operating
* point goes straight to source stepping.
.options noopiter gminsteps=0

.control
set wr_singlescale
set wr_vecnames

* COARSE COMPARATORS CLOCKED
tran 10p @STOP@ 0 @MAX_STEP@
wrdata clocked.txt v(clk_fine) @SAVED@

* COARSE COMPARATORS HELD IN RESET
alter @vclk_coarse[pulse] = [ 0 0 @FIRST_EDGE@ 100p 100p 4.9n @PERIOD@ ]
tran 10p @STOP@ 0 @MAX_STEP@
wrdata held.txt v(clk_fine) @SAVED@

* SLOPE
@SLOPE@
.endc
.end
"""


def differential(x):
    return x * LSB + FULL_SCALE_LOW


def comparator_lines():
    lines = ["* FINE COMPARATORS"]
    for signal in range(SIGNALS):
        lines += [f"xfine{signal} vdd 0 s{signal}p s{signal}n clk_fine vdd fine{signal} fine{signal}_n comparator",
                  f"cw_fine{signal} fine{signal} 0 10f"]
    lines += ["", "* COARSE COMPARATORS"]
    for number, preamp in enumerate(COARSE_PREAMPS):
        lines += [f"xcoarse{number} vdd 0 p{preamp}p p{preamp}n clk_coarse coarse{number} coarse{number}_n coarse_comparator",
                  f"cw_coarse{number} coarse{number} 0 10f"]
    return "\n".join(lines)


def saved_nodes():
    nodes = []
    for signal in range(SIGNALS):
        nodes += [f"v(s{signal}p)", f"v(s{signal}n)", f"v(xfine{signal}.latch_p)", f"v(xfine{signal}.latch_n)"]
    return nodes


def slope_lines():
    signals = " ".join(f"v(s{signal}p)" + f" v(s{signal}n)" for signal in range(SIGNALS))
    lines = []
    for x in SLOPE_X:
        lines += [f"alter vd dc = {differential(x):.6f}", "op", f"print {signals} > op_{x:g}.txt"]
    return "\n".join(lines)


def deck(header, netlist):
    outputs = [f"fine{signal}" for signal in range(SIGNALS)] + [f"coarse{number}" for number in range(len(COARSE_PREAMPS))]
    initial = " ".join(f"v({name})=0 v({name}_n)={{vdd}}" for name in outputs)
    text = DECK.replace("@COMPARATORS@", comparator_lines()).replace("@INITIAL@", initial)
    text = text.replace("@SAVED@", " ".join(saved_nodes())).replace("@SLOPE@", slope_lines())
    text = text.replace("@INPUT@", f"{differential(INPUT_X):.6f}").replace("@STOP@", f"{STOP:.4g}")
    text = text.replace("@MAX_STEP@", f"{MAX_STEP:.4g}").replace("@FIRST_EDGE@", f"{FIRST_EDGE:.4g}").replace("@PERIOD@", f"{PERIOD:.4g}")
    return text.replace("@HEADER@", header).replace("@NETLIST@", netlist).replace("@ROOT@", ROOT)


def read_operating_point(path):
    """Node voltages that ngspice printed as name = value."""
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                name, equals, value = line.partition("=")
                if equals:
                    try:
                        values[name.strip().lower()] = float(value)
                    except ValueError as error:
                        raise MeasurementError(f"{path}: unreadable line '{line.strip()}'") from error
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    return values


def fine_signal(values, signal):
    try:
        return values[f"v(s{signal}p)"] - values[f"v(s{signal}n)"]
    except KeyError as error:
        raise MeasurementError(f"no {error.args[0]} in the operating point") from error


def slope(low, high, span=SLOPE_X[1] - SLOPE_X[0]):
    """V/LSB of the shallower of the two fine signals that cross next to the input. Both
    must rise there."""
    slopes = []
    for signal in SLOPE_SIGNALS:
        change = (fine_signal(high, signal) - fine_signal(low, signal)) / span
        if change <= 0:
            raise MeasurementError(f"s{signal} does not rise between x = {SLOPE_X[0]:g} and {SLOPE_X[1]:g}")
        slopes.append(change)
    return min(slopes)


def decision_instants(table, signal, vdd):
    """Decision instants of one fine comparator, one for each edge read: the first time
    after the edge that its latch nodes are half a supply apart."""
    times = column(table, "time")
    edges = rising_edges(times, column(table, "v(clk_fine)"), vdd / 2)
    if len(edges) != EDGES:
        raise MeasurementError(f"{len(edges)} clock edges, expected {EDGES}")
    plus, minus = column(table, f"v(xfine{signal}.latch_p)"), column(table, f"v(xfine{signal}.latch_n)")
    split = [abs(p - m) for p, m in zip(plus, minus)]
    instants = []
    for edge in edges[READ_FROM:]:
        start = next((index for index, time in enumerate(times) if time > edge), len(times))
        later = rising_edges(times[start - 1:], split[start - 1:], vdd / 2)
        if not later or later[0] > edge + PERIOD / 2:
            raise MeasurementError(f"fine comparator {signal} does not decide after the edge at {edge * 1e9:.2f} ns")
        instants.append(later[0])
    return instants


def disturbances(table, vdd):
    """Change of each fine signal from the operating point to each decision instant, in V."""
    times = column(table, "time")
    if times[-1] < 0.999 * STOP:
        raise MeasurementError(f"the transient ends at {times[-1] * 1e9:.3g} ns, not {STOP * 1e9:.3g} ns")
    changes = []
    for signal in range(SIGNALS):
        plus, minus = column(table, f"v(s{signal}p)"), column(table, f"v(s{signal}n)")
        start = plus[0] - minus[0]
        for instant in decision_instants(table, signal, vdd):
            changes.append(value_at(times, plus, instant) - value_at(times, minus, instant) - start)
    return changes


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


def figures(clocked, held, slope_v_per_lsb):
    """The coarse comparators' kickback is the difference of the two runs' disturbances."""
    if len(clocked) != len(held) or not clocked:
        raise MeasurementError(f"{len(clocked)} and {len(held)} disturbances do not pair up")
    kick = [c - h for c, h in zip(clocked, held)]
    largest = max(abs(value) for value in kick)
    return {
        "kickback_fine_max_mv": 1e3 * largest,
        "kickback_fine_rms_mv": 1e3 * rms(kick),
        "kickback_fine_max_lsb": largest / slope_v_per_lsb,
        "kickback_fine_rms_lsb": rms(kick) / slope_v_per_lsb,
        "kickback_held_max_mv": 1e3 * max(abs(value) for value in held),
        "kickback_slope_mv_per_lsb": 1e3 * slope_v_per_lsb,
    }


def measure(folder, header, netlist, vdd):
    os.makedirs(folder, exist_ok=True)
    run_batch(folder, deck(header, netlist))
    clocked = disturbances(read_table(os.path.join(folder, "clocked.txt")), vdd)
    held = disturbances(read_table(os.path.join(folder, "held.txt")), vdd)
    low, high = (read_operating_point(os.path.join(folder, f"op_{x:g}.txt")) for x in SLOPE_X)
    return figures(clocked, held, slope(low, high))
