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


def converter(first, last):
    """A Trim whose fine bits flip at x = first (t_1 rising) and x = last (t_15 falling)."""
    part = trim.Trim(None, 0.0)
    part.inputs = []

    def latches(x):
        part.inputs.append(x)
        return x > first, x < last
    part.latches = latches
    return part


@pytest.mark.parametrize("first, last", [(0.837, 63.21), (1.42, 62.55)])
def test_transitions_to_a_hundredth(first, last):
    part = converter(first, last)
    assert part.transition(0, 0.0, 2.0, rising=True) == pytest.approx(first, abs=0.005)
    assert part.transition(1, 62.0, 64.0, rising=False) == pytest.approx(last, abs=0.005)
    assert len(part.inputs) == 16


@pytest.mark.parametrize("first", [-0.3, 2.4])
def test_transition_outside_the_range_fails(first):
    part = converter(first, 63.0)
    with pytest.raises(trim.SpiceError, match="no transition of t_1"):
        part.transition(0, 0.0, 2.0, rising=True)


def test_transition_the_wrong_way_fails():
    part = converter(1.0, 63.0)
    with pytest.raises(trim.SpiceError, match="no transition of t_15"):
        part.transition(1, 0.0, 2.0, rising=False)
