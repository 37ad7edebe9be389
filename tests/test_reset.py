import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import reset  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_clean_run():
    assert reset.read_counts(text("reset_clean.txt")) == {"unknown_outputs": 0, "outputs_checked": 315}


def test_unknown_outputs_read_by_name():
    counts = reset.read_counts(text("reset_unknown_reversed.txt"))
    assert counts == {"unknown_outputs": 24, "outputs_checked": 315}


@pytest.mark.parametrize("name", ["reset_garbled.txt", "reset_truncated.txt", "reset_stray_line.txt"])
def test_bad_output_fails(name):
    with pytest.raises(reset.ResetError):
        reset.read_counts(text(name))


def test_missing_output_fails():
    with pytest.raises(reset.ResetError):
        reset.read_counts("")


def test_nothing_checked_fails():
    with pytest.raises(reset.ResetError):
        reset.read_counts("unknown_outputs = 0\noutputs_checked = 0\n")
