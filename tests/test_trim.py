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


@pytest.mark.parametrize("guess", [0.84, 0.9, 1.3, 0.2, 1.95])
def test_guess_finds_the_same_transition(guess):
    part = converter(0.837, 63.21)
    assert part.transition(0, 0.0, 2.0, rising=True, guess=guess) == pytest.approx(0.837, abs=0.005)
    assert part.transition(1, 62.0, 64.0, rising=False, guess=64.0 - guess) == pytest.approx(63.21, abs=0.005)


def test_close_guess_takes_two_conversions():
    part = converter(1.121, 62.879)
    assert part.transition(0, 0.0, 2.0, rising=True, guess=1.117) == pytest.approx(1.121, abs=0.005)
    assert len(part.inputs) == 2


@pytest.mark.parametrize("guess", [0.5, 1.0, 1.9])
def test_guess_outside_the_range_fails(guess):
    part = converter(2.4, 63.0)
    with pytest.raises(trim.SpiceError, match="no transition of t_1"):
        part.transition(0, 0.0, 2.0, rising=True, guess=guess)


def trimmed_converter(first, last):
    """A Trim whose end transitions follow first(code) and last(code)."""
    part = trim.Trim(None, 0.0)
    part.code = None
    part.inputs = []

    def latches(x):
        part.inputs.append(x)
        return x > first(part.code), x < last(part.code)
    part.latches = latches
    part.set_code = lambda code: setattr(part, "code", code)
    return part


def test_end_errors_at_both_ends_of_the_trim_range():
    # Ends that move apart by different amounts, with no mirror symmetry.
    part = trimmed_converter(lambda code: 1.5 - 0.04 * code, lambda code: 62.6 + 0.025 * code)
    errors = part.end_errors(code_low=13)
    assert list(errors) == [0, 16, 31]
    for code, (first, last) in errors.items():
        assert first == pytest.approx(0.5 - 0.04 * code, abs=0.005)
        assert last == pytest.approx(-0.4 + 0.025 * code, abs=0.005)


def test_symmetric_part_takes_two_conversions_an_end():
    part = trimmed_converter(lambda code: 1.657 - 0.0334 * code, lambda code: 62.343 + 0.0334 * code)
    errors = part.end_errors(code_low=20)
    assert errors[0][0] == pytest.approx(0.657, abs=0.005)
    assert errors[31][1] == pytest.approx(0.378, abs=0.005)
    assert len(part.inputs) == 12


def test_end_that_never_flips_fails():
    part = trimmed_converter(lambda code: 1.1 - 0.035 * code, lambda code: 64.5)
    with pytest.raises(trim.SpiceError, match="no transition of t_15"):
        part.end_errors(code_low=3)


@pytest.mark.parametrize("corner, offset, expected", [("tt", 0.0, 1), ("ss_hot", 0.0, 0), ("tt", 0.3, 0)])
def test_ends_are_measured_in_one_run(monkeypatch, corner, offset, expected):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    runs = [(vdd, temp) for vdd in (1.71, 1.89) for temp in (-40, 85)] + [(1.8, 27)]
    assert sum(trim.measures_ends(offset, vdd, temp) for vdd, temp in runs) == expected


def test_latches_the_wrong_way_round_fail():
    part = trimmed_converter(lambda code: 1.1 - 0.035 * code, lambda code: 62.9 + 0.035 * code)
    part.latches = lambda x: tuple(not bit for bit in (x > 1.0, x < 63.0))
    with pytest.raises(trim.SpiceError, match="no transition of t_1"):
        part.end_errors(code_low=3)
