import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spectrum  # noqa: E402
from codes import MeasurementError  # noqa: E402

SAMPLES = 4096
CYCLES = 197


def sine(amplitude=1.0, cycles=CYCLES, phase=0.3):
    n = numpy.arange(SAMPLES)
    return amplitude * numpy.sin(2 * math.pi * cycles * n / SAMPLES + phase)


# KNOWN ANSWERS
def test_sine_in_white_noise():
    noise = numpy.random.default_rng(3).normal(0.0, 0.01, SAMPLES)
    sndr, signal_bin = spectrum.sndr_db(sine() + noise)
    assert signal_bin == CYCLES
    assert sndr == pytest.approx(10 * math.log10(0.5 / 0.01**2), abs=0.2)


def test_harmonic_counts_as_distortion():
    record = sine() + 0.01 * sine(cycles=3 * CYCLES)
    sndr, _ = spectrum.sndr_db(record)
    assert sndr == pytest.approx(40.0, abs=0.05)


def test_ideal_six_bit_quantiser():
    full_scale = 64
    x = 32 + 32 * 10 ** (-0.5 / 20) * sine()
    codes = numpy.clip(numpy.floor(x), 0, full_scale - 1)
    sndr, _ = spectrum.sndr_db(codes)
    assert sndr == pytest.approx(6.02 * 6 + 1.76 - 0.5, abs=0.5)
    assert spectrum.enob(sndr) == pytest.approx(6.0 - 0.5 / 6.02, abs=0.1)


def test_given_bin_is_used():
    sndr, signal_bin = spectrum.sndr_db(sine(), signal_bin=CYCLES - 1)
    assert signal_bin == CYCLES - 1
    assert sndr < -20


def test_offset_is_not_noise():
    noise = numpy.random.default_rng(4).normal(0.0, 0.01, SAMPLES)
    plain, _ = spectrum.sndr_db(sine() + noise)
    shifted, _ = spectrum.sndr_db(sine() + noise + 5.0)
    assert shifted == pytest.approx(plain, abs=1e-6)


# BAD INPUT
def test_short_record_fails():
    with pytest.raises(MeasurementError):
        spectrum.sndr_db([1.0, 2.0, 3.0])


def test_not_a_number_fails():
    record = sine()
    record[10] = math.nan
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(record)


def test_record_without_noise_fails():
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(numpy.zeros(SAMPLES))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        spectrum.read_codes(str(tmp_path / "none.txt"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("edge code\n0 12\n1 x3\n")
    with pytest.raises(MeasurementError):
        spectrum.read_codes(str(path))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("edge value\n0 12\n1 13\n")
    with pytest.raises(MeasurementError):
        spectrum.read_codes(str(path))
