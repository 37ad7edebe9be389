import math
import os
import sys

from codes import LSB, FULL_SCALE_LOW, MeasurementError, column, read_table, print_figures

SIGNALS = 16
WINDOW = 2.0          # LSB around an ideal crossing in which the real one must lie
FIT = 0.5             # LSB each side of a crossing for its slope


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


def local_slope(xs, values, at):
    """Least-squares slope of values against x within FIT of at, in V/LSB."""
    points = [(x, v) for x, v in zip(xs, values) if abs(x - at) <= FIT]
    if len(points) < 3:
        raise MeasurementError(f"only {len(points)} points within {FIT} LSB of x = {at:.3f}")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_v = sum(v for _, v in points) / len(points)
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    return sum((x - mean_x) * (v - mean_v) for x, v in points) / spread


def crossing_list(table):
    """(signal, ideal x, error in LSB, slope in V/LSB) of each of the 63 crossings."""
    xs = [(vd - FULL_SCALE_LOW) / LSB for vd in column(table, "v(d)")]
    if xs != sorted(xs):
        raise MeasurementError("the sweep is not monotonic")
    signals = [column(table, f"s{signal}") for signal in range(SIGNALS)]
    found = []
    for signal, ideal, rising in ideal_crossings():
        near = [(x, up) for x, up in zero_crossings(xs, signals[signal])
                if abs(x - ideal) <= WINDOW]
        if len(near) != 1:
            raise MeasurementError(f"s{signal} has {len(near)} crossings near x = {ideal}")
        x, up = near[0]
        if up != rising:
            raise MeasurementError(f"s{signal} crosses x = {ideal} the wrong way")
        found.append((signal, ideal, x - ideal, local_slope(xs, signals[signal], x)))
    return found


def end_crossings(table):
    """Errors in LSB of the crossings of preamps 0 and 16, the coarse thresholds at x = 0
    and x = 64, from columns p0 and p16 (differential outputs) against v(d)."""
    xs = [(vd - FULL_SCALE_LOW) / LSB for vd in column(table, "v(d)")]
    if xs != sorted(xs):
        raise MeasurementError("the sweep is not monotonic")
    errors = []
    for name, ideal in (("p0", 0), ("p16", 64)):
        near = [(x, up) for x, up in zero_crossings(xs, column(table, name)) if abs(x - ideal) <= WINDOW]
        if len(near) != 1:
            raise MeasurementError(f"{name} has {len(near)} crossings near x = {ideal}")
        if not near[0][1]:
            raise MeasurementError(f"{name} crosses x = {ideal} the wrong way")
        errors.append(near[0][0] - ideal)
    return errors


def end_figures(errors):
    low, high = errors
    return {"end_crossing_low_lsb": low, "end_crossing_high_lsb": high,
            "end_crossing_max_lsb": max(abs(low), abs(high))}


def crossing_errors(table):
    return [error for _, _, error, _ in crossing_list(table)]


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


def figures(errors):
    return {
        "crossing_rms_lsb": rms(errors),
        "crossing_max_lsb": max(abs(error) for error in errors),
    }


def transition_figures(crossings, thresholds):
    """Transitions of the converter: each crossing moved by the offset of the comparator
    on its fine signal (thresholds[signal] in V, positive when the comparator needs
    INP above INN to flip), referred to the input through the crossing's slope."""
    if len(thresholds) != SIGNALS:
        raise MeasurementError(f"{len(thresholds)} comparator thresholds, expected {SIGNALS}")
    shallowest = min(abs(slope) for _, _, _, slope in crossings)
    comparator = [thresholds[signal] / slope for signal, _, _, slope in crossings]
    transition = [error + shift for (_, _, error, _), shift in zip(crossings, comparator)]
    return {
        "transition_rms_lsb": rms(transition),
        "transition_max_lsb": max(abs(value) for value in transition),
        "comparator_rms_lsb": rms(comparator),
        "comparator_worst_rms_lsb": rms(thresholds) / shallowest,
        "comparator_offset_rms_mv": 1e3 * rms(thresholds),
        "slope_min_mv_per_lsb": 1e3 * shallowest,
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
