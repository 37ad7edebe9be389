import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import linearity  # noqa: E402
from codes import MeasurementError  # noqa: E402

START = -0.5
STEP = 1 / 64


def ramp_codes(edges):
    """Codes of a ramp through a quantiser whose transition k sits at edges[k - 1]."""
    samples = int(65 / STEP)
    return [sum(1 for edge in edges if START + n * STEP >= edge) for n in range(samples)]


def test_ideal_quantiser():
    found = linearity.transitions(START, STEP, ramp_codes([k for k in range(1, 64)]))
    assert found == pytest.approx(list(range(1, 64)), abs=STEP)
    result, _, _ = linearity.figures(found)
    assert abs(result["dnl_max_lsb"]) <= 2 * STEP
    assert result["missing_codes"] == 0


def test_wide_and_narrow_codes_either_order():
    edges = [k for k in range(1, 64)]
    edges[19] += 0.25           # code 19 wider, code 20 narrower
    found = linearity.transitions(START, STEP, ramp_codes(edges))
    result, dnl, inl = linearity.figures(found)
    assert dnl[18] == pytest.approx(0.25, abs=2 * STEP)
    assert dnl[19] == pytest.approx(-0.25, abs=2 * STEP)
    assert result["inl_max_lsb"] == pytest.approx(0.25, abs=2 * STEP)
    edges[40] -= 0.5
    result, _, _ = linearity.figures(linearity.transitions(START, STEP, ramp_codes(edges)))
    assert result["inl_max_lsb"] == pytest.approx(-0.5, abs=2 * STEP)
    assert result["dnl_max_lsb"] == pytest.approx(-0.5, abs=2 * STEP)


def test_missing_code_counted():
    edges = [k for k in range(1, 64)]
    edges[30] = edges[31] = 31.5
    result, _, _ = linearity.figures(linearity.transitions(START, STEP, ramp_codes(edges)))
    assert result["missing_codes"] == 1


def test_gain_error_shows_in_inl():
    edges = [k * 1.01 for k in range(1, 64)]
    result, _, _ = linearity.figures(linearity.transitions(START, STEP, ramp_codes(edges)))
    assert result["inl_max_lsb"] == pytest.approx(0.63, abs=2 * STEP)


def test_partial_ramp_fails():
    with pytest.raises(MeasurementError):
        linearity.transitions(START, STEP, [0, 1, 2, 3])


def test_falling_ramp_fails():
    with pytest.raises(MeasurementError):
        linearity.transitions(START, -STEP, ramp_codes(list(range(1, 64))))


def test_wrong_count_fails():
    with pytest.raises(MeasurementError):
        linearity.figures([1.0] * 62)
