import math
import sys

import numpy

from codes import MeasurementError

DC_BINS = 1              # bins next to DC left out of the noise


def sndr_db(values, signal_bin=None):
    """SNDR of a coherently sampled record, no window: the signal is the largest bin above
    DC (or the given one), noise and distortion every other bin up to Nyquist. Returns
    (SNDR in dB, signal bin)."""
    record = numpy.asarray(values, dtype=float)
    if record.ndim != 1 or len(record) < 64:
        raise MeasurementError(f"a record of {record.size} values is too short for an FFT")
    if not numpy.all(numpy.isfinite(record)):
        raise MeasurementError("the record holds a value that is not a number")
    power = numpy.abs(numpy.fft.rfft(record - record.mean())) ** 2
    power[:DC_BINS] = 0.0
    if signal_bin is None:
        signal_bin = int(numpy.argmax(power))
    if not DC_BINS <= signal_bin < len(power):
        raise MeasurementError(f"signal bin {signal_bin} is outside the spectrum")
    signal = power[signal_bin]
    rest = power.sum() - signal
    if signal <= 0 or rest <= 0:
        raise MeasurementError("the record has no signal or no noise")
    return 10 * math.log10(signal / rest), signal_bin


def enob(sndr):
    return (sndr - 1.76) / 6.02


def read_codes(path, column="code"):
    """One column of a whitespace table with a header line."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    if len(rows) < 2 or column not in rows[0]:
        raise MeasurementError(f"{path} has no column {column}")
    index = rows[0].index(column)
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(rows[0]):
            raise MeasurementError(f"{path}:{number}: {len(row)} fields, expected {len(rows[0])}")
        try:
            values.append(float(row[index]))
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
    return values


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: spectrum.py CODES")
    try:
        sndr, signal_bin = sndr_db(read_codes(argv[0]))
    except MeasurementError as error:
        print(f"spectrum.py: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {sndr:.3f}\nenob = {enob(sndr):.3f}\nsignal_bin = {signal_bin}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
