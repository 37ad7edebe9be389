import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import merge_fingers  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
FINGER = "sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=5 w=3 l=1.5"


def deck(*devices):
    return ".subckt cell D S G B\n" + "\n".join(devices) + "\n.ends cell\n"


def transistors(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# KNOWN RESULT
def test_bank_merges_to_known_netlist():
    merged, fingers, instances = merge_fingers.merge(read("fingers_extracted.spice"))
    assert merged == read("fingers_merged.spice")
    assert (fingers, instances) == (6, 3)


def test_reversed_finger_brings_its_junctions_to_the_right_side():
    merged, _, _ = merge_fingers.merge(deck(
        "X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=5 w=3 l=1.5",
        "X1 S G D B sky130_fd_pr__nfet_01v8 ad=5 pd=8 as=7 ps=10 w=3 l=1.5"))
    assert transistors(merged) == [
        "X0 D G S B sky130_fd_pr__nfet_01v8 ad=4 as=3.5 pd=7 ps=6.5 w=3 l=1.5 m=2 mult=2"]


def test_finger_count_sets_m_and_mult():
    merged, fingers, instances = merge_fingers.merge(deck(*[f"X{index} D G S B {FINGER}" for index in range(4)]))
    assert transistors(merged)[0].endswith(" m=4 mult=4")
    assert (fingers, instances) == (4, 1)


# FINGERS THAT DIFFER
DIFFERENT = [
    f"X1 D G S B {FINGER.replace('w=3', 'w=3.5')}",
    f"X1 D G S B {FINGER.replace('l=1.5', 'l=1')}",
    f"X1 D G2 S B {FINGER}",
    f"X1 D G S2 B {FINGER}",
    f"X1 D G S VDD {FINGER}",
    f"X1 D G S B {FINGER.replace('nfet_01v8', 'nfet_01v8_lvt')}",
]


@pytest.mark.parametrize("other", DIFFERENT)
@pytest.mark.parametrize("other_first", [False, True])
def test_unequal_fingers_stay_apart_in_either_order(other, other_first):
    first = f"X0 D G S B {FINGER}"
    lines = [other, first] if other_first else [first, other]
    merged, fingers, instances = merge_fingers.merge(deck(*lines))
    assert transistors(merged) == lines
    assert (fingers, instances) == (2, 2)


@pytest.mark.parametrize("multiplied", ["m=2", "mult=2", "nf=2"])
def test_multiplied_device_is_left_alone(multiplied):
    lines = [f"X0 D G S B {FINGER}", f"X1 D G S B {FINGER} {multiplied}"]
    merged, fingers, instances = merge_fingers.merge(deck(*lines))
    assert transistors(merged) == lines
    assert (fingers, instances) == (1, 1)


# INPUT THAT CANNOT BE READ
GARBLED = [
    "",
    "* only a comment\n",
    deck("R0 D S 1k"),
    deck(f"X0 D G S B {FINGER}", "X1 w=3"),
    deck(f"X0 D G S B {FINGER.replace('w=3', 'w=three')}"),
    deck("X0 D G S B sky130_fd_pr__nfet_01v8 w=3 l=1.5 pd=4 as=2 ps=5"),
    deck(f"X0 D G S {FINGER}"),
    deck(f"X0 D G S B sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=1 pd=4 as=2 ps=5 extra"),
    deck(f"X0 D G S B {FINGER}", "V0 D 0 1.8"),
    deck(f"X0 D G S B {FINGER}").replace(".ends cell\n", ""),
    f"X0 D G S B {FINGER}\n",
    "+ w=3\n" + deck(f"X0 D G S B {FINGER}"),
]


@pytest.mark.parametrize("text", GARBLED)
def test_garbled_netlist_fails(text):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(text)


def test_missing_input_fails_and_writes_nothing(tmp_path):
    output = tmp_path / "merged.spice"
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "absent.spice"), str(output)]) != 0
    assert not output.exists()


def test_garbled_file_fails_and_writes_nothing(tmp_path):
    source = tmp_path / "extracted.spice"
    source.write_text(deck("Q0 C B E npn"))
    output = tmp_path / "merged.spice"
    assert merge_fingers.main(["merge_fingers.py", str(source), str(output)]) != 0
    assert not output.exists()


def test_command_writes_merged_netlist(tmp_path):
    output = tmp_path / "merged.spice"
    source = os.path.join(CASES, "fingers_extracted.spice")
    assert merge_fingers.main(["merge_fingers.py", source, str(output)]) == 0
    assert output.read_text() == read("fingers_merged.spice")
