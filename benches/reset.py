import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "rtl", "clock_gate.sv"), os.path.join(ROOT, "rtl", "backend.sv"),
           os.path.join(ROOT, "tests", "rtl", "backend_reset_tb.sv")]
FIGURES = ("unknown_outputs", "outputs_checked")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
NOTE = "reset: "            # the bench's own report of an unknown output


class ResetError(Exception):
    pass


def read_counts(text):
    """The two counts the bench prints last. Any other line but its notes is an error."""
    counts = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith(NOTE):
            continue
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            raise ResetError(f"unexpected simulator output: {line!r}")
        name, value = match.groups()
        if name in counts:
            raise ResetError(f"{name} printed twice")
        if not value.isdigit():
            raise ResetError(f"{name} is not a count: {value!r}")
        counts[name] = int(value)
    missing = [name for name in FIGURES if name not in counts]
    if missing:
        raise ResetError(f"no {', '.join(missing)} in the simulator output")
    if counts["outputs_checked"] == 0:
        raise ResetError("no output was checked")
    if counts["unknown_outputs"] > counts["outputs_checked"]:
        raise ResetError("more unknown outputs than were checked")
    return counts


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "reset"))
    os.makedirs(folder, exist_ok=True)
    program = os.path.join(folder, "backend_reset_tb.vvp")

    build = subprocess.run(["iverilog", "-g2012", "-o", program, *SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        sys.stderr.write(build.stdout + build.stderr)
        print("reset: build failed", file=sys.stderr)
        return 1
    run = subprocess.run(["vvp", "-n", program], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "reset.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.stderr.write(run.stdout + run.stderr)
        print(f"reset: simulation exited with {run.returncode}", file=sys.stderr)
        return 1

    try:
        counts = read_counts(run.stdout)
    except ResetError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    for name in FIGURES:
        print(f"{name} = {counts[name]}")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
