from codes import MeasurementError

CODES = 64


def transitions(start, step, codes):
    """Transitions 1 to 63 of a slow ramp that starts at x = start and rises by step a
    sample: transition k is taken half a step before the first sample past the count of
    samples with a code below k, which keeps noise from moving it by a whole step."""
    if step <= 0:
        raise MeasurementError("the ramp does not rise")
    if not codes or min(codes) != 0 or max(codes) != CODES - 1:
        raise MeasurementError("the ramp does not cover every code from 0 to 63")
    return [start + step * (sum(1 for code in codes if code < k) - 0.5) for k in range(1, CODES)]


def figures(found):
    """Largest DNL and INL (LSB) of codes 1 to 62 and transitions 1 to 63 against the
    ideal transitions at x = 1 to 63, and the codes that never occur."""
    if len(found) != CODES - 1:
        raise MeasurementError(f"{len(found)} transitions, expected {CODES - 1}")
    dnl = [found[k + 1] - found[k] - 1 for k in range(CODES - 2)]
    inl = [value - (k + 1) for k, value in enumerate(found)]
    return {
        "dnl_max_lsb": max(dnl, key=abs),
        "inl_max_lsb": max(inl, key=abs),
        "missing_codes": sum(1 for width in dnl if width <= -1),
    }, dnl, inl
