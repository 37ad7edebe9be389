import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import trim  # noqa: E402


def part(threshold):
    """flipped(code) of a part whose end flips from code threshold up, with its calls."""
    calls = []

    def flipped(code):
        assert 0 <= code < trim.CODES
        calls.append(code)
        return code >= threshold
    return flipped, calls


@pytest.mark.parametrize("threshold", range(trim.CODES + 1))
def test_smallest_code_or_top_code(threshold):
    flipped, calls = part(threshold)
    assert trim.first_code(flipped) == min(threshold, trim.CODES - 1)
    assert len(calls) <= 6


@pytest.mark.parametrize("threshold", [0, 1, 7, 20, 23, 31, 32])
@pytest.mark.parametrize("guess", [0, 5, 19, 20, 21, 31])
def test_guess_never_changes_the_code(threshold, guess):
    flipped, _ = part(threshold)
    assert trim.first_code(flipped, guess) == min(threshold, trim.CODES - 1)


@pytest.mark.parametrize("guess", [20, 21])
def test_guess_next_to_the_code_takes_two_conversions(guess):
    flipped, calls = part(21)
    assert trim.first_code(flipped, guess) == 21
    assert len(calls) == 2


def test_run_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim.main([]) == 2
