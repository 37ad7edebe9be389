import os
import random
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import codes  # noqa: E402
import scan  # noqa: E402

PERIOD = 10e-9
STEP = 100e-12
HIGH = 1.8
DECIDE = 0.3e-9           # latch output after the falling CLK edge
SHIFT = 0.2e-9            # scan_out after the rising CLK edge
CASES = os.path.join(os.path.dirname(__file__), "cases")
STROBES = [4, 27]


def conversions(count):
    """22 latch levels for each sample, every sample different from its neighbours."""
    draw = random.Random(7)
    words = []
    while len(words) < count:
        word = [draw.randint(0, 1) for _ in range(scan.SCAN_BITS)]
        if not words or word != words[-1]:
            words.append(word)
    return words


def scan_run(path, strobes=STROBES, cycles=None, lag=2, reverse=False, flips=(), undecided=(),
             clock_high=HIGH):
    """A wrdata table of the converter in test mode. Sample k is taken at rising edge k,
    its latches change DECIDE after the next falling edge, and a strobe at edge m shifts
    out the word of sample m - lag, bit k after edge m + k. flips holds (strobe, bit)
    pairs of wrong scan bits, undecided (sample, bit) pairs of latches left at half supply."""
    cycles = cycles or strobes[-1] + scan.SCAN_BITS + 1
    words = conversions(cycles + 2)
    shifted = {}
    for number, strobe in enumerate(strobes):
        word = list(words[strobe - lag])
        if reverse:
            word.reverse()
        for strobe_number, bit in flips:
            if strobe_number == number:
                word[bit] ^= 1
        shifted[strobe] = word

    names = ["time", "v(clk)", "v(strobe)", "v(scan_out)"] + scan.LATCHES
    rows = []
    for step in range(int(cycles * PERIOD / STEP) + 1):
        time = step * STEP
        clock = clock_high if (time % PERIOD) / PERIOD >= 0.5 else 0.0
        strobe = HIGH if any(m * PERIOD <= time < (m + 1) * PERIOD for m in strobes) else 0.0
        edge = int((time - PERIOD / 2 - SHIFT) // PERIOD)
        loaded = max([m for m in strobes if m <= edge], default=None)
        bit = 0
        if loaded is not None and edge - loaded < scan.SCAN_BITS:
            bit = shifted[loaded][edge - loaded]
        sample = int((time - DECIDE) // PERIOD) - 1
        latches = [0.0] * scan.SCAN_BITS
        if sample >= 0:
            latches = [HIGH * level for level in words[sample]]
            for undecided_sample, undecided_bit in undecided:
                if undecided_sample == sample:
                    latches[undecided_bit] = HIGH / 2
        rows.append([time, clock, strobe, HIGH * bit] + latches)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return path, words


def measure(path, expected=len(STROBES)):
    return scan.figures(scan.readout(codes.read_table(path), expected))


def differing(first, second):
    return sum(a != b for a, b in zip(first, second))


# KNOWN ANSWERS
def test_matching_bits(tmp_path):
    path, _ = scan_run(tmp_path / "scan.txt")
    assert measure(path) == {"mismatched_bits": 0, "bits_compared": 44, "strobes": 2}


def test_one_wrong_bit_counts_one(tmp_path):
    path, _ = scan_run(tmp_path / "scan.txt", flips=[(1, 5)])
    assert measure(path)["mismatched_bits"] == 1


@pytest.mark.parametrize("flips", [[(0, 0), (1, 21)], [(0, 21), (1, 0)]])
def test_first_and_last_bits_add_over_strobes(tmp_path, flips):
    path, _ = scan_run(tmp_path / "scan.txt", flips=flips)
    assert measure(path)["mismatched_bits"] == 2


def test_reversed_bit_order_is_seen(tmp_path):
    path, words = scan_run(tmp_path / "scan.txt", reverse=True)
    expected = sum(differing(words[m - 2], words[m - 2][::-1]) for m in STROBES)
    assert expected >= 6
    assert measure(path)["mismatched_bits"] == expected


@pytest.mark.parametrize("lag", [1, 3])
def test_conversion_one_cycle_off_is_seen(tmp_path, lag):
    path, words = scan_run(tmp_path / "scan.txt", lag=lag)
    expected = sum(differing(words[m - 2], words[m - lag]) for m in STROBES)
    assert expected >= 4
    assert measure(path)["mismatched_bits"] == expected


def test_undecided_latch_counts(tmp_path):
    path, _ = scan_run(tmp_path / "scan.txt", undecided=[(STROBES[1] - 2, 17)])
    assert measure(path)["mismatched_bits"] == 1


def test_strobes_back_to_back_read_every_bit(tmp_path):
    strobes = [3, 3 + scan.SCAN_BITS]
    path, _ = scan_run(tmp_path / "scan.txt", strobes=strobes)
    assert measure(path) == {"mismatched_bits": 0, "bits_compared": 44, "strobes": 2}
    path, _ = scan_run(tmp_path / "flipped.txt", strobes=strobes, flips=[(0, 21), (1, 0)])
    assert measure(path)["mismatched_bits"] == 2


def test_latch_read_between_load_and_next_decision():
    assert DECIDE < scan.LATCH_READ * PERIOD < PERIOD / 2


# DECK SCHEDULE
def test_schedule_fits_the_strobes():
    strobes = scan.strobe_edges()
    assert len(strobes) == len(scan.POINTS)
    assert all(b - a == scan.SCAN_BITS for a, b in zip(strobes, strobes[1:]))
    last_read = scan.edge_time(strobes[-1] + scan.SCAN_BITS - 1) + scan.SCAN_READ * PERIOD
    assert last_read < scan.stop_time() < 100 * PERIOD


def test_input_steps_before_the_captured_sample():
    source = scan.input_source().splitlines()[0]
    times = [float(value) for value in source.split("pwl(")[1].rstrip(")").split()[0::2]]
    steps = times[1::2]
    for step, strobe in zip(steps, scan.strobe_edges()):
        sample = scan.edge_time(strobe - 2)
        assert sample - PERIOD < step < sample - PERIOD / 2


def test_trim_points_are_on_their_transitions():
    source = scan.input_source().splitlines()[0]
    levels = [float(value) for value in source.split("pwl(")[1].rstrip(")").split()[1::2]]
    held = [(2 * (level - 0.9) + 0.5) / codes.LSB for level in levels[2::2]]
    assert held == pytest.approx([1, 63, 32.5], abs=1e-3)


# MISSING OR GARBLED INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(codes.MeasurementError, match="cannot read"):
        codes.read_table(tmp_path / "absent.txt")


def test_garbled_table_fails():
    with pytest.raises(codes.MeasurementError, match="could not convert"):
        codes.read_table(os.path.join(CASES, "scan_text_in_number.txt"))


def test_missing_scan_column_fails(tmp_path):
    path, _ = scan_run(tmp_path / "scan.txt")
    table = codes.read_table(path)
    del table["v(scan_out)"]
    with pytest.raises(codes.MeasurementError, match="no column"):
        scan.readout(table, 2)


def test_clock_that_never_rises_fails(tmp_path):
    path, _ = scan_run(tmp_path / "scan.txt", clock_high=0.0)
    with pytest.raises(codes.MeasurementError, match="never rises"):
        measure(path)


def test_run_cut_short_fails(tmp_path):
    path, _ = scan_run(tmp_path / "scan.txt", cycles=STROBES[-1] + 15)
    with pytest.raises(codes.MeasurementError, match="14 of 22 bits"):
        measure(path)


def test_strobe_before_the_last_shift_fails(tmp_path):
    path, _ = scan_run(tmp_path / "scan.txt", strobes=[4, 20], cycles=50)
    with pytest.raises(codes.MeasurementError, match="16 of 22 bits"):
        measure(path)


def test_strobe_at_the_first_edge_fails(tmp_path):
    path, _ = scan_run(tmp_path / "scan.txt", strobes=[0, 23])
    with pytest.raises(codes.MeasurementError, match="no conversion before it"):
        measure(path)


def test_strobe_count_must_match(tmp_path):
    path, _ = scan_run(tmp_path / "scan.txt")
    with pytest.raises(codes.MeasurementError, match="2 strobes"):
        measure(path, expected=3)
