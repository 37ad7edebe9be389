import os
import resource
import subprocess
import sys
import time


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(command):
    """Exit status, CPU seconds of the command and all it waited for, and wall seconds."""
    cpu_before, start = cpu_seconds(), time.monotonic()
    status = subprocess.call(command)
    return status, cpu_seconds() - cpu_before, time.monotonic() - start


def record(cpu, wall):
    return f"cpu_minutes = {cpu / 60:.1f}\nwall_minutes = {wall / 60:.1f}\n"


def main(argv):
    if len(argv) < 2:
        print("usage: ci_time.py RECORD COMMAND [ARGUMENT ...]", file=sys.stderr)
        return 2
    path, command = argv[0], argv[1:]
    try:
        status, cpu, wall = timed(command)
    except OSError as error:
        print(f"ci_time.py: cannot run {command[0]}: {error}", file=sys.stderr)
        return 2
    text = record(cpu, wall)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    print(f"{' '.join(command)}: exit {status}")
    print(text, end="")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
