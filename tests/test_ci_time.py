import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import ci_time  # noqa: E402

BURN = "import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end: pass\n"


def test_cpu_of_a_busy_child_and_wall_of_a_sleeping_one():
    _, cpu, wall = ci_time.timed([sys.executable, "-c", BURN.format(seconds=1.0)])
    assert 0.9 < cpu < 1.5
    assert wall >= cpu - 0.1
    _, cpu, wall = ci_time.timed([sys.executable, "-c", "import time; time.sleep(1.0)"])
    assert cpu < 0.4
    assert 0.95 < wall < 1.9


def test_grandchildren_are_counted():
    inner = f"import subprocess, sys; subprocess.call([sys.executable, '-c', {BURN.format(seconds=1.0)!r}])"
    _, cpu, _ = ci_time.timed([sys.executable, "-c", inner])
    assert 0.9 < cpu < 1.5


def test_record_in_minutes(tmp_path):
    assert ci_time.record(90.0, 30.0) == "cpu_minutes = 1.5\nwall_minutes = 0.5\n"
    path = tmp_path / "build" / "ci-time.txt"
    assert ci_time.main([str(path), sys.executable, "-c", "raise SystemExit(3)"]) == 3
    assert path.read_text().startswith("cpu_minutes = ")


def test_missing_command_or_arguments_fail(tmp_path):
    assert ci_time.main([str(tmp_path / "ci-time.txt"), str(tmp_path / "no-such-command")]) == 2
    assert not (tmp_path / "ci-time.txt").exists()
    assert ci_time.main([str(tmp_path / "ci-time.txt")]) == 2
