import os
import resource
import sys
from pathlib import Path
from xml.etree import ElementTree

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
SOURCES = [ROOT / "model" / "fold_adc_analog.sv", ROOT / "rtl" / "clock_gate.sv", ROOT / "rtl" / "backend.sv",
           HERE / "harness.sv"]
TOPLEVEL = "harness"
TEST_MODULE = "backend_bench"
SEED = 1


class ResultsError(Exception):
    pass


def read_results(path):
    """Pass or fail of each test case in a cocotb results file. A skipped case fails."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ResultsError(f"unreadable results file {path}: {error}") from None
    if root.tag not in ("testsuites", "testsuite"):
        raise ResultsError(f"{path}: root element {root.tag}, expected testsuites")
    passed = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ResultsError(f"{path}: test case without a name")
        if name in passed:
            raise ResultsError(f"{path}: test case {name} listed twice")
        passed[name] = not any(case.find(kind) is not None for kind in ("failure", "error", "skipped"))
    if not passed:
        raise ResultsError(f"{path}: no test cases")
    return passed


def read_checks(path):
    """Lines of test name, checks made and checks failed, written by each test at its end."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"no check counts {path}")
    counts = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 3 or not fields[1].isdigit() or not fields[2].isdigit():
            raise ResultsError(f"{path}:{number}: unreadable line {line!r}")
        if fields[0] in counts:
            raise ResultsError(f"{path}:{number}: test {fields[0]} counted twice")
        counts[fields[0]] = (int(fields[1]), int(fields[2]))
    return counts


def summarize(passed, counts):
    """A test fails if cocotb failed it, or if it passed without comparing a value."""
    unknown = sorted(set(counts) - set(passed))
    if unknown:
        raise ResultsError(f"check counts for tests not in the results: {', '.join(unknown)}")
    failures = 0
    for name, ok in passed.items():
        checks, failed = counts.get(name, (0, 0))
        if not ok or checks == 0 or failed > 0:
            failures += 1
    return {
        "failures": failures,
        "tests": len(passed),
        "checks": sum(checks for checks, _ in counts.values()),
    }


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    from cocotb_tools.runner import get_runner

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results.xml"
    checks = work / "checks.txt"
    results.unlink(missing_ok=True)
    checks.write_text("")

    # The simulator's own output goes to logs, so that only figures reach stdout.
    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOPLEVEL, build_dir=work / "sim_build",
                     build_args=["-g2012"], timescale=("1ns", "1ps"), always=True,
                     log_file=work / "build.log")
    except Exception as error:
        print(f"logic: build failed ({error}), see {work / 'build.log'}", file=sys.stderr)
        return 1
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL, build_dir=work / "sim_build",
                    test_dir=work, results_xml=str(results), seed=SEED,
                    extra_env={"LOGIC_CHECKS": str(checks)}, log_file=work / "sim.log")
    except (Exception, SystemExit) as error:
        print(f"logic: simulation failed ({error!r}), see {work / 'sim.log'}", file=sys.stderr)
        return 1

    try:
        figures = summarize(read_results(results), read_checks(checks))
    except ResultsError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_seconds = {cpu_seconds():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
