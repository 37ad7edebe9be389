import importlib.util
import os

import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")

spec = importlib.util.spec_from_file_location("logic_run", os.path.join(HERE, "cocotb", "run.py"))
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)


def case(name):
    return os.path.join(CASES, name)


def test_passed_run():
    passed = logic_run.read_results(case("logic_passed.xml"))
    assert passed == {"every_code": True, "bubbles": True, "scan_readout": True}
    figures = logic_run.summarize(passed, logic_run.read_checks(case("logic_checks.txt")))
    assert figures == {"failures": 0, "tests": 3, "checks": 4139}


def test_failure_error_and_skip_each_count():
    passed = logic_run.read_results(case("logic_failed.xml"))
    assert [name for name, ok in passed.items() if not ok] == ["bubbles", "range_end_flags",
                                                                 "scan_readout"]
    counts = {name: (10, 0) for name in passed}
    assert logic_run.summarize(passed, counts)["failures"] == 3
    assert logic_run.summarize(passed, counts)["tests"] == 5


def test_failed_checks_fail_a_passed_test():
    passed = {"every_code": True, "bubbles": True}
    assert logic_run.summarize(passed, {"every_code": (792, 0), "bubbles": (3084, 2)})["failures"] == 1
    assert logic_run.summarize(passed, {"every_code": (792, 2), "bubbles": (3084, 0)})["failures"] == 1


def test_passed_test_without_checks_fails():
    passed = {"every_code": True, "bubbles": True}
    assert logic_run.summarize(passed, {"every_code": (792, 0)})["failures"] == 1
    assert logic_run.summarize(passed, {"every_code": (792, 0), "bubbles": (0, 0)})["failures"] == 1


def test_checks_for_unknown_test_fail():
    with pytest.raises(logic_run.ResultsError):
        logic_run.summarize({"every_code": True}, {"every_code": (792, 0), "bubbles": (3084, 0)})


@pytest.mark.parametrize("name", ["logic_garbled.xml", "logic_no_tests.xml", "logic_missing.xml"])
def test_unreadable_results_fail(name):
    with pytest.raises(logic_run.ResultsError):
        logic_run.read_results(case(name))


@pytest.mark.parametrize("name", ["logic_checks_garbled.txt", "logic_checks_missing.txt"])
def test_unreadable_checks_fail(name):
    with pytest.raises(logic_run.ResultsError):
        logic_run.read_checks(case(name))
