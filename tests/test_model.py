import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bandwidth  # noqa: E402
import model  # noqa: E402
from codes import LSB, MeasurementError  # noqa: E402

GAIN = 4.2
SWING = 0.7


def chain_table(ladder_mv=None, offsets=None, gain=GAIN, falling=()):
    """Static chain sweep from x = -2 to 66 with tanh preamps. ladder_mv raises single
    taps, offsets moves preamp crossings (LSB)."""
    ladder_mv = ladder_mv or {}
    offsets = offsets or {}
    table = {"v(d)": [], **{f"p{k}": [] for k in range(17)}, **{f"tap{k}": [] for k in range(17)}}
    taps = [0.65 + k * 0.03125 + 1e-3 * ladder_mv.get(k, 0.0) for k in range(17)]
    for step in range(681):
        x = -2 + step * 0.1
        table["v(d)"].append(x * LSB - 0.5)
        for k in range(17):
            crossing = (taps[k] - taps[16 - k] + 0.5) / LSB + offsets.get(k, 0.0)
            sign = -1 if k in falling else 1
            table[f"p{k}"].append(sign * SWING * math.tanh(gain * LSB * (x - crossing) / SWING))
            table[f"tap{k}"].append(taps[k])
    return table


# PREAMPS AND LADDER
def test_preamp_gain_and_swing():
    result = model.preamp_parameters(chain_table())
    assert result["gain"] == pytest.approx([GAIN] * 17, rel=0.01)
    assert result["swing"][8] == pytest.approx(SWING, rel=0.01)
    assert result["ladder"] == pytest.approx([0.0] * 17, abs=1e-6)
    assert result["offset"] == pytest.approx([0.0] * 17, abs=0.01)


def test_ladder_error_and_offset_apart():
    # Tap 12 up by 7.8125 mV moves preamp 12 by half an LSB and preamp 4 by minus half.
    result = model.preamp_parameters(chain_table(ladder_mv={12: 7.8125}, offsets={5: 0.3, 11: -0.2}))
    assert result["ladder"][12] == pytest.approx(0.5, abs=1e-6)
    assert result["ladder"][4] == pytest.approx(-0.5, abs=1e-6)
    assert result["offset"][12] == pytest.approx(0.0, abs=0.01)
    assert result["offset"][5] == pytest.approx(0.3, abs=0.01)
    assert result["offset"][11] == pytest.approx(-0.2, abs=0.01)
    assert result["ladder"][5] == pytest.approx(0.0, abs=1e-6)


def test_gain_is_not_doubled_or_halved():
    result = model.preamp_parameters(chain_table(gain=2 * GAIN))
    assert result["gain"][8] == pytest.approx(2 * GAIN, rel=0.01)


def test_inverted_preamp_fails():
    with pytest.raises(MeasurementError):
        model.preamp_parameters(chain_table(falling={7}))


def test_missing_preamp_fails():
    table = chain_table()
    del table["p9"]
    with pytest.raises(MeasurementError):
        model.preamp_parameters(table)


# MISMATCH HEADER
def test_mismatch_switched_on_with_fixed_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n")
    text = open(model.mismatch_header(str(header), str(tmp_path / "out.spice"), 11)).read()
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text
    assert ".option seed=11 \n" in text


def test_header_without_switch_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n")
    with pytest.raises(MeasurementError):
        model.mismatch_header(str(header), str(tmp_path / "out.spice"), 11)


# MODEL OUTPUT
def edges_file(tmp_path, rows):
    path = tmp_path / "model.txt"
    path.write_text("edge vin reference code over under\n" +
                    "".join(f"{n} {vin} {reference} {code} 0 0\n" for n, (vin, reference, code) in enumerate(rows)))
    return str(path)


def test_code_read_two_edges_after_its_sample(tmp_path):
    rows = [(0.0, 0, 0)] + [(n * 0.01, n, 40 + n) for n in range(1, 8)]
    samples = model.read_edges(edges_file(tmp_path, rows), 4)
    assert samples[0] == (0.01, 1, 43)
    assert samples[3] == (0.04, 4, 46)


def test_short_model_output_fails(tmp_path):
    rows = [(0.0, 0, 0)] * 5
    with pytest.raises(MeasurementError):
        model.read_edges(edges_file(tmp_path, rows), 4)


def test_figures_from_log():
    text = "Doing analysis\nf3db_mhz = 1.25e+02\ngain_dc = 3.2\nbad = x\n"
    assert model.parse_figures(text) == {"f3db_mhz": 125.0, "gain_dc": 3.2}


# AGREEMENT
def test_largest_difference_either_way():
    transistors = [(n, n) for n in range(64)]
    model_rows = [(0.0, n, n) for n in range(64)]
    model_rows[10] = (0.0, 10, 12)
    model_rows[30] = (0.0, 30, 29)
    assert model.largest_difference(transistors, model_rows) == 2
    transistors[40] = (40, 37)
    assert model.largest_difference(transistors, model_rows) == 3


def test_unequal_lengths_fail():
    with pytest.raises(MeasurementError):
        model.largest_difference([(0, 0)] * 64, [(0.0, 0, 0)] * 63)


# BLOCK DECKS
def test_deck_leaves_cells_to_the_netlist():
    body = model.deck_body("track_hold.sp")
    includes = [line for line in body.splitlines() if line.startswith(".include")]
    assert includes == [f".include {os.path.join(model.BENCHES, 'chain.inc')}"]
    assert not body.startswith("fold_adc")


def test_noise_input_is_the_stated_transition():
    # The sweep leaves the input at STATED_X, and the circuit file states vd there.
    assert bandwidth.STATED_X == 32 and bandwidth.input_volts(bandwidth.STATED_X) == 0.0
    with open(os.path.join(model.BENCHES, "bandwidth.inc")) as handle:
        assert "\nvd d 0 dc 0 ac 1\n" in handle.read()
    assert model.CHAIN_NOISE.startswith("noise v(s0p, s0n) vd ")
    assert bandwidth.crossing_signal(bandwidth.STATED_X) == 0
