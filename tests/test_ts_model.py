import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
import ts_measure  # noqa: E402
import ts_model  # noqa: E402

LSB = 2e-3 / 255
SETTINGS = {"slow": 13, "typical": 11, "fast": 9}


def blocks(on=None, off=None, calibration=None, conductance=0.0):
    current = np.array([LSB * 2 ** bit for bit in range(5)] + [32 * LSB] * 7)
    zero = {index: np.zeros(6) for index in range(ts_model.CELLS)}
    return ts_model.Blocks(True, (1, 0), 80.0, dict(SETTINGS), current, np.full(12, conductance),
                           on or dict(zero), off or dict(zero),
                           calibration or {name: (0.0,) * 6 for name in ts_model.CLASSES}, 0.7e-9, 0.62e-9)


def model(tmp_path, params, codes):
    path = tmp_path / "model.params"
    params.write(path)
    return ts_model.run_model(tmp_path, path, codes, True)


def differential(table):
    return table["outp"] - table["outn"]


# static model

def test_ideal_step_mean_is_the_one_pole_answer():
    params = blocks(conductance=2e-6)
    means = ts_model.ideal_means([0, 255, 255], params.current, params.conductance)
    admittance = 1 / 50 + 12 * 2e-6
    tau = 2e-12 / admittance
    final = params.current.sum() / admittance
    expected = final * (1 - tau / 5e-9 * (1 - np.exp(-5e-9 / tau)))
    assert means[1, 0] == pytest.approx(expected, rel=1e-12)
    assert means[0, 0] == 0
    assert means[2, 0] == pytest.approx(final, rel=1e-9)
    # nothing is left on outn, whose pole is then the load's alone
    assert means[1, 1] == pytest.approx(final * 100e-12 / 5e-9 * (1 - np.exp(-50)), rel=1e-9)


def test_model_matches_the_ideal_steps_of_the_block_analysis(tmp_path):
    params = blocks(conductance=3e-6)
    codes = [1, 0, 255, 31, 32, 200, 17, 17, 254]
    table = model(tmp_path, params, codes)
    ideal = ts_model.ideal_means([1] * 40 + codes, params.current, params.conductance)[40:]
    assert np.allclose(table["outp"], ideal[:, 0], rtol=1e-9, atol=1e-12)
    assert np.allclose(table["outn"], ideal[:, 1], rtol=1e-9, atol=1e-12)


# switching charge

def test_a_turn_on_charge_lands_in_its_window_and_those_either_side(tmp_path):
    charge = np.zeros(6)
    charge[0], charge[2], charge[5] = 2e-15, 5e-15, -3e-15
    on = {index: np.zeros(6) for index in range(ts_model.CELLS)}
    on[ts_model.BINARY + 1] = charge
    codes = [32, 32, 64, 64, 64, 32, 64, 32]
    table = model(tmp_path, blocks(on=on), codes)
    reference = model(tmp_path, blocks(), codes)
    added = (table["outp"] - reference["outp"]) * 5e-9 / 50
    assert added == pytest.approx([0, 2e-15, 5e-15, 0, 0, 2e-15, 5e-15, 0], abs=1e-21)
    added = (table["outn"] - reference["outn"]) * 5e-9 / 50
    assert added == pytest.approx([0, 0, 0, -3e-15, 0, 0, 0, -3e-15], abs=1e-21)


def test_a_turn_off_charge_lands_after_its_window(tmp_path):
    charge = np.array([0, 0, 0, 0, 4e-15, 0])
    off = {index: np.zeros(6) for index in range(ts_model.CELLS)}
    off[2] = charge
    codes = [4, 4, 0, 0, 0, 4, 0, 4, 4]
    table = model(tmp_path, blocks(off=off), codes)
    reference = model(tmp_path, blocks(), codes)
    added = (table["outp"] - reference["outp"]) * 5e-9 / 50
    assert added == pytest.approx([0, 0, 0, 4e-15, 0, 0, 0, 4e-15, 0], abs=1e-21)
    assert np.array_equal(table["outn"], reference["outn"])


def test_block_run_holds_each_move_for_its_three_windows():
    codes, moves = ts_model.transient_codes()
    starts = [update for update, _, _ in moves]
    assert np.diff(starts).min() == ts_model.HOLD == 3
    assert codes[:3] == [0, 0, 0] and codes[-ts_model.HOLD - 1:] == [0] * (ts_model.HOLD + 1)
    for update, cells, on in moves:
        assert codes[update] != codes[update - 1]
        assert codes[update:update + ts_model.HOLD] == [codes[update]] * ts_model.HOLD


def test_window_deviations_find_a_known_charge():
    params = blocks()
    codes = [0, 0, 4, 4, 4]
    origin = 0.7e-9
    time = np.linspace(0, 25e-9, 500001)
    ideal = ts_model.ideal_means(codes, params.current, params.conductance)
    wave = {"time": time, "v(outp)": np.zeros_like(time), "v(outn)": np.zeros_like(time)}
    for update in range(len(codes) - 1):
        inside = (time >= origin + update * 5e-9) & (time < origin + (update + 1) * 5e-9)
        wave["v(outp)"][inside] = ideal[update, 0]
        wave["v(outn)"][inside] = ideal[update, 1]
    # 3 fC more into outp in the window of update 2
    inside = (time >= origin + 10e-9) & (time < origin + 15e-9)
    wave["v(outp)"][inside] += 50 * 3e-15 / 5e-9
    deviation = ts_model.window_deviations(wave, codes, params.current, params.conductance, origin)
    assert deviation[2, 0] == pytest.approx(3e-15, rel=2e-3)
    assert np.abs(np.delete(deviation[:, 0], 2)).max() < 1e-17
    assert np.abs(deviation[:, 1]).max() < 1e-16


UNIT_CHARGE = LSB * 5e-9


def planted_deviations():
    """Window deviations of the transient block run with a known charge in each move's windows."""
    codes, moves = ts_model.transient_codes()
    deviation = np.zeros((len(codes) - 1, 2))
    for number, (update, cells, _) in enumerate(moves):
        for window in range(3):
            deviation[update - 1 + window] += [(number + 1) * 1e-17 * (window + 1), -(number + 1) * 1e-18]
    return deviation, moves


def test_move_charges_take_each_window_of_a_move():
    deviation, moves = planted_deviations()
    on, off = ts_model.move_charges(deviation, moves, UNIT_CHARGE)
    assert sorted(on) == sorted(off) == list(range(ts_model.CELLS))

    # binary bit 2 turns on in move 4 and off in move 5
    expected = [value for window in range(3) for value in (5e-17 * (window + 1), -5e-18)]
    assert on[2] == pytest.approx(expected, abs=1e-24)
    assert off[2] == pytest.approx([6 / 5 * value for value in expected], abs=1e-24)

    # a unary turn-on is its carry less every binary turn-off
    binary_off = sum(off[bit] for bit in range(ts_model.BINARY))
    # the move into code 32 is the twelfth
    carry = [value for window in range(3) for value in (12e-17 * (window + 1), -12e-18)]
    assert on[ts_model.BINARY] == pytest.approx(np.array(carry) - binary_off, abs=1e-24)


def test_a_tail_after_the_stored_windows_fails_the_run():
    deviation, moves = planted_deviations()
    last = moves[-1][0]
    deviation[last + ts_model.HOLD - 1, 1] = 0.02 * UNIT_CHARGE
    with pytest.raises(ts_model.BlockError, match="0.020 LSB"):
        ts_model.move_charges(deviation, moves, UNIT_CHARGE)
    deviation[last + ts_model.HOLD - 1, 1] = 0.005 * UNIT_CHARGE
    ts_model.move_charges(deviation, moves, UNIT_CHARGE)
    with pytest.raises(ts_model.BlockError, match="windows"):
        ts_model.move_charges(deviation[:-1], moves, UNIT_CHARGE)


def test_an_unsettled_start_fails_the_run():
    deviation, moves = planted_deviations()
    deviation[1, 0] = -0.03 * UNIT_CHARGE
    with pytest.raises(ts_model.BlockError, match="starts 0.030 LSB"):
        ts_model.move_charges(deviation, moves, UNIT_CHARGE)


def test_lsb_origin_is_the_mean_crossing_delay():
    time = np.linspace(0, 40e-9, 40001)
    moves = [(2, [0], True), (4, [0], False), (6, [5], True)]
    q = np.where((time > 10.71e-9) & (time < 20.69e-9), 1.8, 0.0)
    wave = {"time": time, "v(xcore.bq0)": q, "v(xcore.bqb0)": 1.8 - q}
    assert ts_model.lsb_origin(wave, moves) == pytest.approx(0.70e-9, abs=2e-12)
    with pytest.raises(ts_model.BlockError):
        ts_model.lsb_origin(wave, moves[2:])


def test_clock_offset_counts_from_the_clock_pin():
    time = np.linspace(0, 30e-9, 30001)
    phase = np.mod(time - 0.08e-9, 5e-9)
    clock = np.where(phase < 2.5e-9, 1.8, 0.0)
    wave = {"time": time, "v(clk)": clock}
    assert ts_model.clock_offset(wave, 0.7e-9, 1.8) == pytest.approx(0.62e-9, abs=2e-12)
    # a clock inverted on its way rises half a period late
    wave["v(clk)"] = 1.8 - clock
    with pytest.raises(ts_model.BlockError):
        ts_model.clock_offset(wave, 0.7e-9, 1.8)
    wave["v(clk)"] = np.zeros_like(time)
    with pytest.raises(ts_model.BlockError):
        ts_model.clock_offset(wave, 0.7e-9, 1.8)


# calibration

def test_a_pulse_lands_with_its_class_charge(tmp_path):
    calibration = {"slow": (0.0,) * 6, "typical": (1e-16, -2e-16, 3e-15, -4e-15, 5e-16, 6e-16),
                   "fast": (9e-15,) * 6}
    codes = [1] * 3 + [31, 32, 33, 34, 35]
    table = model(tmp_path, blocks(calibration=calibration), codes)
    reference = model(tmp_path, blocks(), codes)
    added = (differential(table) - differential(reference)) * 5e-9 / 50
    # the detector reads typical; the carry into 32 is update 4 of the list
    assert added == pytest.approx([0, 0, 0, 3e-16, 7e-15, -1e-16, 0, 0], abs=1e-21)


def test_step_table_comes_from_the_logic(tmp_path):
    assert ts_model.step_table(tmp_path, True) == {"slow": 13, "typical": 11, "fast": 9}
    assert ts_model.step_table(tmp_path, False) == {"slow": 0, "typical": 17, "fast": 18}


# parameter file

def test_a_missing_entry_fails_the_model(tmp_path):
    path = tmp_path / "model.params"
    blocks().write(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("g_cell 7 ")) + "\n")
    with pytest.raises(ts_model.BlockError):
        ts_model.run_model(tmp_path, path, [1, 2, 3], True)


def test_a_garbled_or_unknown_entry_fails_the_model(tmp_path):
    path = tmp_path / "model.params"
    for bad in ("i_cell 3", "i_sell 3 1e-6"):
        blocks().write(path)
        path.write_text(path.read_text() + bad + "\n")
        with pytest.raises(ts_model.BlockError):
            ts_model.run_model(tmp_path, path, [1, 2, 3], True)
    with pytest.raises(ts_model.BlockError):
        ts_model.run_model(tmp_path, tmp_path / "missing.params", [1, 2, 3], True)


def test_ramp_values_and_tone_codes():
    codes = [1] + list(range(256)) + [254]
    table = {"outp": np.arange(258.0), "outn": np.zeros(258)}
    assert np.array_equal(ts_model.ramp_values(table, codes), np.arange(1.0, 257.0))
    with pytest.raises(ts_model.BlockError):
        ts_model.ramp_values(table, [1, 0, 2, 1] + list(range(3, 256)))
    tone = ts_model.tone_codes(4096, 205)
    assert min(tone) == 0 and max(tone) == 255
    # ideal codes of this tone sit at the 8-bit quantisation floor
    spectrum = ts_measure.sfdr(np.array(tone, dtype=float), 205)
    assert spectrum.sfdr_db == pytest.approx(67.40, abs=0.01)
    assert spectrum.spur_bin == 865
    assert spectrum.harmonic_dbc(2) < -100
    assert spectrum.harmonic_dbc(3) == pytest.approx(-81.94, abs=0.01)
