import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import results_table  # noqa: E402

GAIN = {"name": "gain", "min": 3.5, "max": 6}
POWER = {"name": "power", "max": 16, "unit": "mW"}


@pytest.mark.parametrize("entries", [
    [("tt", 4.2, "schematic"), ("ss_cold", 5.9, "schematic")],
    [("ss_cold", 5.9, "schematic"), ("tt", 4.2, "schematic")],
])
def test_worst_is_nearest_bound_in_either_order(entries):
    assert results_table.worst(GAIN, entries)[0] == "ss_cold"


def test_a_miss_has_negative_margin():
    assert results_table.margin(POWER, 17.0) == pytest.approx(-1.0)
    assert results_table.margin(GAIN, 3.0) == pytest.approx(-0.5)


def test_table_marks_met_missed_and_not_run():
    text = results_table.table([GAIN, POWER, {"name": "sndr", "min": 34}],
                               {"gain": [("tt", 4.2, "schematic")], "power": [("tt", 17.0, "schematic")]},
                               "run")
    assert "| gain | 3.5 to 6 | 4.2 | tt | schematic | met |" in text
    assert "| power | at most 16 mW | 17 | tt | schematic | missed |" in text
    assert "| sndr | at least 34 | | | | not run (signoff/pending) |" in text


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(results_table.TableError, match="cannot read"):
        results_table.read_values(tmp_path / "absent.csv")
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\ngain,tt,four,,schematic\n")
    with pytest.raises(results_table.TableError, match="unreadable"):
        results_table.read_values(garbled)
