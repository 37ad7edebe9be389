import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import implant_check  # noqa: E402

LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20), "m1": (68, 20)}


def gds(tmp_path, boxes, name="cell.gds"):
    """A one-cell GDS from (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell")
    for layer, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    path = str(tmp_path / name)
    layout.write(path)
    return path


def rules(found):
    return [rule for rule, _, _ in found]


# KNOWN RESULTS
def test_tap_enclosed_by_0125_on_every_side_passes(tmp_path):
    path = gds(tmp_path, [("tap", 0, 0, 2, 0.29), ("psdm", -0.125, -0.125, 2.125, 0.415)])
    assert implant_check.markers(path) == []


def test_enclosure_of_012_on_one_side_is_one_marker_there(tmp_path):
    path = gds(tmp_path, [("tap", 0, 0, 2, 0.29), ("psdm", -0.125, -0.125, 2.12, 0.415)])
    assert implant_check.markers(path) == [("psd.5a", 2.06, 0.145)]


def test_diffusion_in_nsdm_is_held_to_nsd5a(tmp_path):
    path = gds(tmp_path, [("diff", 0, 0, 1, 1), ("nsdm", -0.125, -0.06, 1.125, 1.125)])
    assert implant_check.markers(path) == [("nsd.5a", 0.5, -0.03)]


def test_half_the_rule_is_caught_and_twice_the_rule_passes(tmp_path):
    half = gds(tmp_path, [("diff", 0, 0, 1, 1), ("psdm", -0.0625, -0.125, 1.125, 1.125)], "half.gds")
    double = gds(tmp_path, [("diff", 0, 0, 1, 1), ("psdm", -0.25, -0.25, 1.25, 1.25)], "double.gds")
    assert rules(implant_check.markers(half)) == ["psd.5a"]
    assert implant_check.markers(double) == []


def test_guard_corner_with_short_side_wall_is_caught(tmp_path):
    # The wall stops at the strip's centre line, so its outer corner has no implant below it.
    notch = [("tap", -0.145, 0, 0.145, 5), ("psdm", -0.27, 0, 0.27, 5.125),
             ("tap", 0, -0.145, 5, 0.145), ("psdm", -0.125, -0.27, 5.125, 0.27)]
    through = [("tap", -0.145, -0.145, 0.145, 5), ("psdm", -0.27, -0.27, 0.27, 5.125),
               ("tap", 0, -0.145, 5, 0.145), ("psdm", -0.125, -0.27, 5.125, 0.27)]
    assert implant_check.markers(gds(tmp_path, notch, "notch.gds")) == [("psd.5a", -0.135, 0.0)]
    assert implant_check.markers(gds(tmp_path, through, "through.gds")) == []


def test_active_without_implant_is_caught(tmp_path):
    path = gds(tmp_path, [("diff", 0, 0, 1, 1), ("diff", 3, 0, 4, 1), ("nsdm", -0.125, -0.125, 1.125, 1.125)])
    assert implant_check.markers(path) == [("no implant", 3.5, 0.5)]


def test_tap_butting_diffusion_is_not_judged_and_fails(tmp_path):
    path = gds(tmp_path, [("diff", 0, 0, 1, 1), ("nsdm", -0.125, -0.125, 1, 1.125),
                          ("tap", 1, 0, 1.5, 1), ("psdm", 1, -0.125, 1.625, 1.125)])
    assert "butting" in rules(implant_check.markers(path))


def test_markers_come_out_in_the_same_order_whatever_the_drawing_order(tmp_path):
    boxes = [("diff", 0, 0, 1, 1), ("nsdm", -0.125, -0.1, 1.125, 1.125),
             ("diff", 3, 0, 4, 1), ("psdm", 2.9, -0.125, 4.125, 1.125)]
    forward = implant_check.markers(gds(tmp_path, boxes, "forward.gds"))
    backward = implant_check.markers(gds(tmp_path, boxes[2:] + boxes[:2], "backward.gds"))
    assert forward == backward == [("nsd.5a", 0.5, -0.05), ("psd.5a", 2.95, 0.5)]


# INPUTS THAT MUST FAIL
def test_missing_file_fails(tmp_path):
    with pytest.raises(implant_check.CheckError):
        implant_check.markers(str(tmp_path / "absent.gds"))
    assert implant_check.main(["implant_check.py", str(tmp_path / "absent.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n")
    with pytest.raises(implant_check.CheckError):
        implant_check.markers(str(path))


def test_layout_without_active_fails(tmp_path):
    path = gds(tmp_path, [("m1", 0, 0, 1, 1)])
    with pytest.raises(implant_check.CheckError):
        implant_check.markers(path)


def test_exit_code_follows_the_markers(tmp_path, capsys):
    clean = gds(tmp_path, [("tap", 0, 0, 2, 0.29), ("psdm", -0.125, -0.125, 2.125, 0.415)], "clean.gds")
    short = gds(tmp_path, [("tap", 0, 0, 2, 0.29), ("psdm", -0.125, -0.125, 2.12, 0.415)], "short.gds")
    assert implant_check.main(["implant_check.py", clean]) == 0
    assert implant_check.main(["implant_check.py", short]) == 1
    assert "psd.5a at (2.06, 0.145)" in capsys.readouterr().out
