import math
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

# SIZES
PAIR_FINGER_W = 6.0  # two fingers a side make W=12
PAIR_L = 1.0
TAIL_FINGER_W = 3.0  # ten fingers make W=30
TAIL_L = 1.5
TAIL_ROW_FINGERS = 5  # one row above and one below the pair
LOAD_W = 2.85
LOAD_L = 22.93
RING_W = 1.41
RING_OUTER_L = 3.4
RING_INNER_L = 2.6

# PITCHES
TRACK_PITCH = 0.8
SD = 0.29  # source or drain strip between gates
GAP = 3.0  # between the pair rows, for the folder buses
STRIPE_SPACE = 0.48
HEAD = 2.08  # contact head at each end of a resistor stripe
CHANNEL_PITCH = 0.8

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
}
LABEL_PURPOSE = 5
METALS = ["li", "m1", "m2", "m3", "m4"]
CUTS = {"li": "mcon", "m1": "via1", "m2": "via2", "m3": "via3"}
CUT_SIZE = {"mcon": 0.17, "via1": 0.15, "via2": 0.2, "via3": 0.2}
PAD = {"li": 0.33, "m1": 0.32, "m2": 0.37, "m3": 0.38, "m4": 0.34}


def nm(value):
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self):
        self.shapes = defaultdict(db.Region)
        self.labels = []

    def box(self, layer, x1, y1, x2, y2):
        self.shapes[layer].insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def wire(self, layer, x1, y1, x2, y2, width):
        half = width / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """As many cuts as fit in the box, centred on the grid."""
        columns = max(1, math.floor((x2 - x1 - size) / (size + space) + 1e-6) + 1)
        rows = max(1, math.floor((y2 - y1 - size) / (size + space) + 1e-6) + 1)
        left = math.floor(((x1 + x2) - columns * size - (columns - 1) * space) / 2 / 0.005 + 1e-6) * 0.005
        bottom = math.floor(((y1 + y2) - rows * size - (rows - 1) * space) / 2 / 0.005 + 1e-6) * 0.005
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * (size + space), bottom + row * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def stack(self, x, y, low, high, flat_m1=False, alone=False):
        """Vias from metal low up to metal high. A metal 3 pad with no wire on it is made large for the 0.24 um2
        minimum area."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for lower, upper in zip(levels, levels[1:]):
            cut = CUTS[lower]
            self.centred(cut, x, y, CUT_SIZE[cut], CUT_SIZE[cut])
            for metal in (lower, upper):
                if metal == "m1" and flat_m1:
                    self.centred("m1", x, y, 0.32, 0.26)  # on a 0.23 um line between two others
                elif metal == "m3" and alone:
                    self.centred("m3", x, y, 0.5, 0.5)
                else:
                    self.centred(metal, x, y, PAD[metal], PAD[metal])

    def label(self, metal, text, x, y):
        self.labels.append((metal, text, x, y))

    def write(self, path, name):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)
        for layer, region in self.shapes.items():
            top.shapes(layout.layer(*LAYERS[layer])).insert(region.merged())
        for metal, text, x, y in self.labels:
            top.shapes(layout.layer(LAYERS[metal][0], LABEL_PURPOSE)).insert(db.Text(text, nm(x), nm(y)))
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))


# DEVICES
def finger_row(drawing, x0, y0, width, length, fingers, metal=(), poly_below=0.15, poly_above=0.15):
    """Vertical fingers in one diffusion. Returns the centres of the source and drain strips and the gate spans."""
    right = x0 + fingers * length + (fingers + 1) * SD
    drawing.box("diff", x0, y0, right, y0 + width)
    drawing.box("nsdm", x0 - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)
    strips = [x0 + SD / 2 + n * (SD + length) for n in range(fingers + 1)]
    gates = [(x0 + SD + n * (SD + length), x0 + (n + 1) * (SD + length)) for n in range(fingers)]
    for left, right in gates:
        drawing.box("poly", left, y0 - poly_below, right, y0 + width + poly_above)
    for n, x in enumerate(strips):
        drawing.cuts("licon", x - 0.085, y0 + 0.06, x + 0.085, y0 + width - 0.06, 0.17, 0.17)
        drawing.box("li", x - 0.085, y0, x + 0.085, y0 + width)
        if n in metal:
            drawing.cuts("mcon", x - 0.085, y0 + 0.1, x + 0.085, y0 + width - 0.1, 0.17, 0.19)
            drawing.box("m1", x - 0.115, y0, x + 0.115, y0 + width)
    return strips, gates


def gate_head(drawing, left, right, edge, direction, offset=0.19):
    """Poly contact beyond the diffusion edge, above it for direction 1 and below it for -1. Returns the pad's
    height."""
    near, far = edge + direction * offset, edge + direction * (offset + 0.17)
    low, high = min(near, far), max(near, far)
    drawing.box("poly", left, edge, right, far + direction * 0.08)
    count = max(1, math.floor((right - left - 0.38 - 0.17) / 0.34 + 1e-6) + 1)
    start = (left + right) / 2 - (count * 0.17 + (count - 1) * 0.17) / 2
    start = math.floor(start / 0.005 + 1e-6) * 0.005
    end = start + count * 0.34 - 0.17
    for n in range(count):
        drawing.box("licon", start + n * 0.34, low, start + n * 0.34 + 0.17, high)
    drawing.box("npc", start - 0.1, low - 0.1, end + 0.1, high + 0.1)
    drawing.box("li", start - 0.08, low, end + 0.08, high)
    drawing.cuts("mcon", start - 0.08, low, end + 0.08, high, 0.17, 0.19)
    drawing.box("m1", start - 0.08, low - 0.03, end + 0.08, high + 0.03)
    return (low + high) / 2


def stripe(drawing, x, top, width, length):
    """A res_high_po stripe hanging from top. Returns the centres of its two heads."""
    bottom = top - length - 2 * HEAD
    drawing.box("poly", x - width / 2, bottom, x + width / 2, top)
    drawing.box("npc", x - width / 2 - 0.095, bottom - 0.095, x + width / 2 + 0.095, top + 0.095)
    drawing.box("polyres", x - width / 2, bottom + HEAD, x + width / 2, top - HEAD)
    bars = max(1, math.floor((width - 0.34) / 0.71 + 1e-6) + 1)
    heads = []
    for end, inward in ((top, -1), (bottom, 1)):
        inner = end + inward * HEAD
        for n in range(bars):
            centre = x + (n - (bars - 1) / 2) * 0.71
            drawing.box("licon", centre - 0.095, inner, centre + 0.095, end + inward * 0.08)
        drawing.box("li", x - width / 2, inner + inward * 0.08, x + width / 2, end)
        drawing.cuts("mcon", x - width / 2 + 0.08, inner, x + width / 2 - 0.08, end + inward * 0.1, 0.17, 0.19)
        drawing.box("m1", x - width / 2 + 0.02, inner + inward * 0.055, x + width / 2 - 0.02, end + inward * 0.03)
        heads.append((x, end + inward * HEAD / 2))
    return heads


def tap_strip(drawing, x1, x2, y):
    drawing.box("tap", x1, y - 0.145, x2, y + 0.145)
    drawing.box("psdm", x1 - 0.125, y - 0.27, x2 + 0.125, y + 0.27)
    drawing.cuts("licon", x1 + 0.12, y - 0.085, x2 - 0.12, y + 0.085, 0.17, 0.17)
    drawing.box("li", x1, y - 0.145, x2, y + 0.145)
    drawing.cuts("mcon", x1 + 0.1, y - 0.085, x2 - 0.1, y + 0.085, 0.17, 0.19)
    drawing.box("m1", x1, y - 0.2, x2, y + 0.2)


# FOLDER ROW
# Heights within a row, from the tap rail at its foot.
TAIL_LOW = 1.15
PAIR_LOW = TAIL_LOW + TAIL_FINGER_W + 1.7
PAIR_HIGH = PAIR_LOW + PAIR_FINGER_W + GAP
TAIL_HIGH = PAIR_HIGH + PAIR_FINGER_W + 1.15
ROW_HEIGHT = TAIL_HIGH + TAIL_FINGER_W + 1.15
BUS_N = PAIR_LOW + PAIR_FINGER_W + 0.8
BUS_P = PAIR_HIGH - 0.8
TAIL_WIDTH = TAIL_ROW_FINGERS * TAIL_L + (TAIL_ROW_FINGERS + 1) * SD
PAIR_WIDTH = 2 * PAIR_L + 3 * SD
COLUMN_PITCH = max(PAIR_WIDTH + 2 * 0.765 + 9 * TRACK_PITCH, TAIL_WIDTH + 0.6)


def track(side, row):
    """From the pair outward the tracks carry rows 2, 0, 3, none and 1, so no two long ones run side by side."""
    return side * (PAIR_WIDTH / 2 + 0.765 + TRACK_PITCH * (2, 0, 3, None, 1).index(row))


def pair_cell(drawing, cx, base, left_bus, right_bus):
    """A pair and its tail about one centre. A holds the left gate of the upper row and the right gate of the
    lower row, and its gate lines leave to the left. Returns the gate lines as {side: [(y, x of head)]}."""
    upper, lower = base + PAIR_HIGH, base + PAIR_LOW
    top = upper + PAIR_FINGER_W
    lines = {-1: [], 1: []}

    # PAIR ROWS
    for y0, below, above in ((lower, 0.0, 0.15), (upper, 0.15, 0.0)):
        finger_row(drawing, cx - PAIR_WIDTH / 2, y0, PAIR_FINGER_W, PAIR_L, 2, metal=(0, 1, 2),
                   poly_below=below, poly_above=above)
    drain = PAIR_WIDTH / 2 - SD / 2
    for side in (-1, 1):
        left, right = sorted((cx + side * SD / 2, cx + side * (SD / 2 + PAIR_L)))
        middle = (left + right) / 2
        lines[side].append((gate_head(drawing, left, right, top, 1), middle))
        # Below the lower row the gate of B reaches further down, so that the line of A passes over it.
        offset = 0.19 if side > 0 else 0.89
        lines[-side].append((gate_head(drawing, left, right, lower, -1, offset), middle))
    drawing.box("m1", cx - 0.115, lower, cx + 0.115, top)
    drawing.box("li", cx - 0.085, lower - 1.55, cx + 0.085, lower)
    drawing.box("li", cx - 0.085, top, cx + 0.085, top + 1.0)
    drawing.centred("mcon", cx, lower - 1.4, 0.17, 0.17)
    drawing.centred("mcon", cx, top + 0.85, 0.17, 0.17)

    # DRAINS TO THE BUSES
    # The upper drain on each side reaches the near bus in metal 1. Where it needs the far one, it passes
    # under the lower drain's metal 2 and steps inward.
    buses = {"p": base + BUS_P, "n": base + BUS_N}
    for side, upper_bus in ((-1, left_bus), (1, right_bus)):
        x = cx + side * drain
        if upper_bus == "p":
            drawing.box("m1", x - 0.115, buses["p"], x + 0.115, upper)
            drawing.stack(x, buses["p"], "m1", "m3")
            drawing.box("m1", x - 0.115, lower + PAIR_FINGER_W, x + 0.115, buses["n"])
            drawing.stack(x, buses["n"], "m1", "m3")
        else:
            step = x - side * 0.6
            drawing.box("m1", x - 0.115, buses["n"], x + 0.115, upper)
            drawing.wire("m1", x, buses["n"], step, buses["n"], 0.23)
            drawing.stack(step, buses["n"], "m1", "m3")
            drawing.stack(x, lower + PAIR_FINGER_W - 0.3, "m1", "m2")
            drawing.wire("m2", x, lower + PAIR_FINGER_W - 0.3, x, buses["p"], 0.2)
            drawing.stack(x, buses["p"], "m2", "m3")

    # TAILS
    # The upper row drains on its odd strips and the lower row on its even ones, so the two turn about the centre.
    # Sources reach the rails in local interconnect, and drains join the pair's source on a bar.
    for y0, drains, bar, rail_side in ((base + TAIL_LOW, (0, 2, 4), base + TAIL_LOW + TAIL_FINGER_W + 0.3, -1),
                                       (base + TAIL_HIGH, (1, 3, 5), base + TAIL_HIGH - 0.3, 1)):
        comb = (y0 - 0.55, y0 - 0.15) if rail_side < 0 else (y0 + TAIL_FINGER_W + 0.15, y0 + TAIL_FINGER_W + 0.55)
        strips, gates = finger_row(drawing, cx - TAIL_WIDTH / 2, y0, TAIL_FINGER_W, TAIL_L, TAIL_ROW_FINGERS,
                                   metal=range(TAIL_ROW_FINGERS + 1),
                                   poly_below=0.55 if rail_side < 0 else 0.15,
                                   poly_above=0.55 if rail_side > 0 else 0.15)
        drawing.box("poly", gates[0][0], comb[0], gates[-1][1], comb[1])
        middle = sum(comb) / 2
        for left, right in gates:
            centre = (left + right) / 2
            drawing.centred("licon", centre, middle, 0.17, 0.17)
            drawing.centred("npc", centre, middle, 0.37, 0.37)
            drawing.centred("li", centre, middle, 0.33, 0.17)
            drawing.centred("mcon", centre, middle, 0.17, 0.17)
        drawing.box("m1", cx - TAIL_WIDTH / 2 - 0.6, middle - 0.115, cx + TAIL_WIDTH / 2 + 0.6, middle + 0.115)
        drain_xs = [strips[n] for n in drains]
        for n, x in enumerate(strips):
            if n in drains:
                drawing.box("m1", x - 0.115, min(y0, bar), x + 0.115, max(y0 + TAIL_FINGER_W, bar))
            else:
                rail = base if rail_side < 0 else base + ROW_HEIGHT
                drawing.box("li", x - 0.085, min(y0, rail), x + 0.085, max(y0 + TAIL_FINGER_W, rail))
        drawing.box("m1", min(drain_xs) - 0.115, bar - 0.15, max(drain_xs) + 0.115, bar + 0.15)
    return lines


# RESISTOR ARRAY
def ring_order():
    """Stripes from left to right: (kind, index, half). Block 15 sits left of block 0, next to the load of S0,
    so the long return of the ring falls on S15."""
    order = [("dummy", 0, "")]
    for block in [15] + list(range(15)):
        if block % 4 == 0:
            order += [("load", block, "p"), ("load", block, "n")]
        halves = ("p", "n") if block % 2 == 0 else ("n", "p")
        order += [("ring", block, half) for half in halves]
    return order + [("dummy", 1, "")]


def ends_of(kind, index, half):
    """(net at the upper head, net at the lower head) of a stripe."""
    if kind == "dummy":
        return "VSS", "VSS"
    if kind == "load":
        return f"S{index}{half.upper()}", "VDD"
    this = f"S{index}{half.upper()}"
    other = f"S{(index + 1) % 16}{half.upper()}" if index < 15 else f"S0{'N' if half == 'p' else 'P'}"
    return (this, other) if index % 2 == 0 else (other, this)


def main(path):
    drawing = Drawing()
    columns = [(n - 2) * COLUMN_PITCH for n in range(5)]
    left_edge = columns[0] - COLUMN_PITCH / 2 - 1.5
    right_edge = columns[-1] + COLUMN_PITCH / 2
    vss_spine, nbias_spine = left_edge + 0.5, left_edge - 0.3
    bottom = -8.0

    # FOLDER ROWS
    # Row k holds folder Fk and column i its pair i. The P wires climb tracks over the tails, P halves on the left.
    gate_lines = {}
    for row in range(4):
        base = row * ROW_HEIGHT
        for column, cx in enumerate(columns):
            a_bus = "n" if column % 2 == 0 else "p"
            gate_lines[row, column] = pair_cell(drawing, cx, base, a_bus, "p" if a_bus == "n" else "n")
        for y in (base, base + ROW_HEIGHT):
            tap_strip(drawing, left_edge + 0.2, right_edge, y)
            drawing.stack(vss_spine, y, "m1", "m2")
        for y in (base + TAIL_LOW - 0.35, base + TAIL_HIGH + TAIL_FINGER_W + 0.35):
            drawing.wire("m1", nbias_spine, y, right_edge - 0.4, y, 0.23)
            drawing.stack(nbias_spine, y, "m1", "m2", flat_m1=True)
    top_of_grid = 4 * ROW_HEIGHT

    # P INPUTS
    # Ports in the preamps' order along the foot, each stepping across in metal 3 to its track.
    for column, cx in enumerate(columns):
        nets = [(4 * column + k, k) for k in range(4)] if column < 4 else [(16, 0)]
        ports = [(n, k, half) for n, k in nets for half in "PN"]
        for m, (n, k, half) in enumerate(ports):
            x_port = cx + (m - (len(ports) - 1) / 2) * 1.25
            side = -1 if half == "P" else 1
            x_track = cx + track(side, k)
            level = -1.0 - 0.9 * m
            top = max(y for y, _ in gate_lines[k, column][side])
            drawing.wire("m4", x_port, bottom, x_port, level, 0.34)
            drawing.stack(x_port, level, "m3", "m4", alone=True)
            drawing.wire("m3", x_port, level, x_track, level, 0.5)
            drawing.stack(x_track, level, "m2", "m3", alone=True)
            drawing.wire("m2", x_track, level, x_track, top, 0.16)
            for y, x_head in gate_lines[k, column][side]:
                drawing.wire("m1", x_head, y, x_track, y, 0.23)
                drawing.stack(x_track, y, "m1", "m2", flat_m1=True)
            drawing.label("m4", f"P{n}{half}", x_port, bottom + 0.2)

    # BALANCE PAIRS
    # Gates of A to the nearest rail, gates of B to VDD, which comes down from the array.
    cx = columns[4]
    vdd_track = cx + track(1, 1)
    for row in range(1, 4):
        base = row * ROW_HEIGHT
        for y, x_head in gate_lines[row, 4][-1]:
            x = cx + track(-1, 1)
            rail = base if y < base + ROW_HEIGHT / 2 else base + ROW_HEIGHT
            drawing.wire("m1", x_head, y, x, y, 0.23)
            drawing.stack(x, y, "m1", "m2", flat_m1=True)
            drawing.wire("m2", x, y, x, rail, 0.2)
            drawing.stack(x, rail, "m1", "m2")
        for y, x_head in gate_lines[row, 4][1]:
            drawing.wire("m1", x_head, y, vdd_track, y, 0.23)
            drawing.stack(vdd_track, y, "m1", "m2", flat_m1=True)

    # RESISTOR ARRAY
    order = ring_order()
    widths = [LOAD_W if kind == "load" else RING_W for kind, _, _ in order]
    span = sum(widths) + STRIPE_SPACE * (len(order) - 1)
    array_left = -span / 2
    guard_low = top_of_grid + 2.0
    vdd_rail = guard_low + 1.0
    load_bottom = guard_low + 2.6
    array_top = load_bottom + LOAD_L + 2 * HEAD
    ring_bottom = array_top - max(RING_OUTER_L, RING_INNER_L) - 2 * HEAD
    upper_tracks = [array_top + 0.8 + CHANNEL_PITCH * n for n in range(2)]
    lower_tracks = [ring_bottom - 0.8 - CHANNEL_PITCH * n for n in range(5)]
    guard_high = upper_tracks[-1] + 1.2
    guard_left, guard_right = array_left - 1.6, -array_left + 1.6
    chip_top = guard_high + 1.2

    heads = defaultdict(list)  # net: [(x, y, upper)]
    centres, bodies = [], []
    x = array_left
    for (kind, index, half), width in zip(order, widths):
        centre = x + width / 2
        centres.append(centre)
        inner = kind == "ring" and index % 4 in (1, 2)
        length = LOAD_L if kind == "load" else RING_INNER_L if inner else RING_OUTER_L
        upper_net, lower_net = ends_of(kind, index, half)
        (ux, uy), (lx, ly) = stripe(drawing, centre, array_top, width, length)
        bodies.append((centre - width / 2, centre + width / 2, ly - HEAD / 2))
        heads[upper_net].append((ux, uy, True))
        heads[lower_net].append((lx, ly, False))
        x += width + STRIPE_SPACE
    # One implant over the whole array, closing the gaps between stripes
    for layer, margin in (("rpm", 0.2), ("psdm", 0.11)):
        for (left, right, low), (next_left, _, next_low) in zip(bodies, bodies[1:] + [bodies[-1]]):
            drawing.box(layer, left - margin, low - margin, right + margin, array_top + margin)
            if next_left > right:
                drawing.box(layer, right, max(low, next_low) - margin, next_left, array_top + margin)

    # Guard ring of substrate taps, which also holds the dummies
    for y in (guard_low, guard_high):
        tap_strip(drawing, guard_left, guard_right, y)
    for x in (guard_left, guard_right):
        # The side walls run through the corners, so the implant keeps 0.125 um round the tap's outer corner.
        drawing.box("tap", x - 0.145, guard_low - 0.145, x + 0.145, guard_high + 0.145)
        drawing.box("psdm", x - 0.27, guard_low - 0.27, x + 0.27, guard_high + 0.27)
        drawing.cuts("licon", x - 0.085, guard_low + 0.3, x + 0.085, guard_high - 0.3, 0.17, 0.17)
        drawing.box("li", x - 0.145, guard_low, x + 0.145, guard_high)
        drawing.cuts("mcon", x - 0.085, guard_low + 0.3, x + 0.085, guard_high - 0.3, 0.17, 0.19)
        drawing.box("m1", x - 0.2, guard_low, x + 0.2, guard_high)
    for hx, hy, _ in heads.pop("VSS"):
        wall = guard_left if hx < 0 else guard_right
        drawing.wire("m1", hx, hy, wall, hy, 0.4)

    # Loads to VDD
    for hx, hy, _ in heads.pop("VDD"):
        drawing.wire("m1", hx, hy, hx, vdd_rail, 0.4)
        drawing.stack(hx, vdd_rail, "m1", "m2")
    drawing.wire("m2", guard_left, vdd_rail, guard_right, vdd_rail, 0.5)
    drawing.wire("m2", vdd_track, vdd_rail, vdd_track, min(y for y, _ in gate_lines[1, 4][1]), 0.2)
    drawing.label("m2", "VDD", guard_left, vdd_rail)

    # Taps of the ring, one track each in the channel above or below the stripes
    boundaries = {}
    for n, (kind, index, half) in enumerate(order[:-1]):
        following = order[n + 1]
        if kind == "ring" and following[0] in ("ring", "load") and following[1] != index:
            boundaries[following[1]] = (centres[n] + centres[n + 1]) / 2
    risers, levels = {}, {}
    for tap in range(16):
        if tap % 4 == 0:
            loads = {half: centres[order.index(("load", tap, half))] for half in "pn"}
            # The folder outputs run side by side up the whole bank, so their risers are kept apart.
            risers[f"S{tap}P"], risers[f"S{tap}N"] = loads["p"] - 1.6, loads["n"] + 1.6
        elif tap == 15:
            risers["S15P"], risers["S15N"] = centres[-1] - 0.45, centres[-1] + 0.45
        else:
            risers[f"S{tap}P"], risers[f"S{tap}N"] = boundaries[tap] - 0.45, boundaries[tap] + 0.45
    for net, found in heads.items():
        tap = int(net[1:-1])
        upper = found[0][2]
        xs = [hx for hx, _, _ in found] + [risers[net]]
        if upper:
            level = upper_tracks[0 if net.endswith("P") else 1]
        elif tap == 15:
            level = lower_tracks[2 if net.endswith("N") else 4]  # apart, as both span the array
        else:
            level = lower_tracks[0 if net.endswith("N") else 1]
        levels[net] = level
        drawing.wire("m2", min(xs), level, max(xs), level, 0.4)
        for hx, hy, _ in found:
            drawing.wire("m1", hx, hy, hx, level, 0.3)
            drawing.stack(hx, level, "m1", "m2")
        drawing.stack(risers[net], level, "m2", "m4", alone=True)

    # S OUTPUTS
    # Every tap rises in metal 4 to the comparators, and the folder outputs come up from their buses.
    for net, x in risers.items():
        tap = int(net[1:-1])
        if tap % 4 == 0:
            low = (tap // 4) * ROW_HEIGHT + (BUS_P if net.endswith("P") else BUS_N)
            drawing.stack(x, low, "m3", "m4")
            drawing.wire("m3", min(x, columns[0] - PAIR_WIDTH), low, max(x, columns[-1] + PAIR_WIDTH), low, 0.4)
        else:
            low = levels[net]
        drawing.wire("m4", x, low, x, chip_top, 0.34)
        drawing.label("m4", net, x, chip_top - 0.2)

    # SUPPLIES AND BIAS
    drawing.wire("m2", vss_spine, bottom, vss_spine, guard_low, 0.5)
    drawing.stack(vss_spine, guard_low, "m1", "m2")
    drawing.wire("m2", nbias_spine, bottom, nbias_spine, 3 * ROW_HEIGHT + TAIL_HIGH + TAIL_FINGER_W + 0.35, 0.3)
    drawing.label("m2", "VSS", vss_spine, bottom + 0.3)
    drawing.label("m2", "NBIAS", nbias_spine, bottom + 0.3)

    drawing.write(path, "folder_bank")


if __name__ == "__main__":
    main(sys.argv[1])
