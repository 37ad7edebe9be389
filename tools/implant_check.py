"""Enclosure of diffusion and tap by their implant in a GDS: SKY130 rules nsd.5a and psd.5a.

The kit's KLayout and Magic decks, which the sign-off DRC runs, do not check these two
rules, so this script stands in for them on the drawn blocks. Every diffusion (65/20) and
tap (65/44) must lie in nsdm (93/44) or psdm (94/20), with 0.125 um of the implant round
it. A tap that butts diffusion has its own rules (nsd.5b, psd.5b), which this script does
not judge: it reports the join and fails.

    implant_check.py LAYOUT.gds     prints one line a marker and exits 1 if there is any
"""
import sys

import klayout.db as db

ENCLOSURE = 0.125  # um, nsd.5a and psd.5a
DIFF, TAP = (65, 20), (65, 44)
IMPLANTS = {"nsd.5a": (93, 44), "psd.5a": (94, 20)}


class CheckError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: not readable as a layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def markers(path):
    """(rule, x, y) in um for each place that breaks a rule, sorted."""
    layout, top = load(path)
    diff, tap = region(layout, top, DIFF), region(layout, top, TAP)
    active = (diff + tap).merged()
    if active.is_empty():
        raise CheckError(f"{path}: no diffusion or tap to check")
    found = []

    def centre(box):
        point = box.center()
        return round(point.x * layout.dbu, 3), round(point.y * layout.dbu, 3)

    for touching in tap.interacting(diff).each():  # overlapping or sharing an edge
        found.append(("butting", *centre(touching.bbox())))
    implants = db.Region()
    for rule, layer in IMPLANTS.items():
        implant = region(layout, top, layer)
        implants += implant
        covered = active & implant
        distance = int(round(ENCLOSURE / layout.dbu))
        for pair in covered.inside_check(implant, distance, db.Metrics.Euclidian).each():
            found.append((rule, *centre(pair.bbox())))
    for bare in (active - implants.merged()).each():
        found.append(("no implant", *centre(bare.bbox())))
    return sorted(found)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        found = markers(argv[1])
    except CheckError as error:
        print(f"implant_check: {error}", file=sys.stderr)
        return 2
    for rule, x, y in found:
        print(f"{rule} at ({x}, {y})")
    print(f"implant_check: {len(found)} markers in {argv[1]}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
