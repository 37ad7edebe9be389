import math
import os
import sys

from codes import LSB, FULL_SCALE_LOW, MeasurementError, column, read_table, print_figures

SIGNALS = 16
WINDOW = 2.0          # LSB around an ideal crossing in which the real one must lie


def ideal_crossings():
    """(signal, x, rising) for the 63 crossings inside 0 < x < 64."""
    wanted = []
    for signal in range(SIGNALS):
        for fold in range(4):
            x = signal + 16 * fold
            if 0 < x < 64:
                wanted.append((signal, x, fold % 2 == 0))
    return wanted


def zero_crossings(xs, values):
    """(x, rising) of each sign change, by linear interpolation."""
    found = []
    for index in range(1, len(xs)):
        before, after = values[index - 1], values[index]
        if (before < 0) != (after < 0):
            share = before / (before - after)
            found.append((xs[index - 1] + share * (xs[index] - xs[index - 1]), after > before))
    return found


def crossing_errors(table):
    xs = [(vd - FULL_SCALE_LOW) / LSB for vd in column(table, "v(d)")]
    if xs != sorted(xs):
        raise MeasurementError("the sweep is not monotonic")
    signals = [column(table, f"s{signal}") for signal in range(SIGNALS)]
    errors = []
    for signal, ideal, rising in ideal_crossings():
        near = [(x, up) for x, up in zero_crossings(xs, signals[signal])
                if abs(x - ideal) <= WINDOW]
        if len(near) != 1:
            raise MeasurementError(f"s{signal} has {len(near)} crossings near x = {ideal}")
        x, up = near[0]
        if up != rising:
            raise MeasurementError(f"s{signal} crosses x = {ideal} the wrong way")
        errors.append(x - ideal)
    return errors


def figures(errors):
    return {
        "crossing_rms_lsb": math.sqrt(sum(error * error for error in errors) / len(errors)),
        "crossing_max_lsb": max(abs(error) for error in errors),
    }


def main(argv):
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "crossings.txt")
    try:
        print_figures(figures(crossing_errors(read_table(path))))
    except MeasurementError as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
