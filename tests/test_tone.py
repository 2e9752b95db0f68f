"""Tests of the tone bench's windows and its comparison of transistors and model."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import linearity  # noqa: E402
import tone  # noqa: E402
import ts_measure as tm  # noqa: E402
import ts_model  # noqa: E402

NS = 1e-9
PS = 1e-12
VDD = 1.8
LSB = 0.2 / 255
CLOCK_DELAY = 0.06 * NS
OFFSET = 0.65 * NS


def tone_levels(hd2=-60.0, hd3=-66.0, updates=tone.UPDATES, cycles=tone.CYCLES):
    phase = 2 * np.pi * cycles * np.arange(updates) / updates
    amplitude = 0.1
    return amplitude * (np.sin(phase) + 10 ** (hd2 / 20) * np.cos(2 * phase) + 10 ** (hd3 / 20) * np.sin(3 * phase))


def clocked_wave(levels, first_ns=linearity.FIRST_DATA_NS, offset=OFFSET, extra=4):
    """Clock rising 60 ps after each 5 ns mark, and outputs that step offset after each edge.

    levels[k] is held from offset after the first edge past first_ns, plus k periods.
    """
    period = 5 * NS
    first = np.ceil(first_ns * NS / period) * period + CLOCK_DELAY
    count = len(levels) + extra
    marks = np.arange(int(first / period) + count + 1) * period
    clock_t = np.concatenate([marks + 10 * PS, marks + 110 * PS, marks + 2.51 * NS, marks + 2.61 * NS])
    clock_v = np.concatenate([np.zeros_like(marks), np.full_like(marks, VDD), np.full_like(marks, VDD),
                              np.zeros_like(marks)])
    steps = first + offset + np.arange(len(levels)) * period
    step_t = np.concatenate([steps - 0.05 * PS, steps + 0.05 * PS])
    t = np.union1d(np.union1d(clock_t, step_t), [0.0])
    t = t[t <= marks[-1]]
    order = np.argsort(clock_t)
    clock = np.interp(t, clock_t[order], clock_v[order])
    held = np.concatenate(([levels[0]], levels))
    vdiff = held[np.searchsorted(steps, t, side="right")]
    return {"time": t, tone.OUTP: 0.1 + vdiff / 2, tone.OUTN: 0.1 - vdiff / 2, linearity.CLOCK: clock}


def codes_for(levels):
    return [0] * (tone.SETTLE + 1) + [0] * len(levels) + [0]


def test_tone_list_holds_the_record_after_the_settling_updates():
    codes = tone.tone_list()
    ideal = ts_model.tone_codes(tone.UPDATES, tone.CYCLES)
    assert len(codes) == tone.UPDATES + tone.SETTLE + 2
    assert codes[tone.SETTLE + 1:tone.SETTLE + 1 + tone.UPDATES] == ideal
    assert codes[1:tone.SETTLE + 1] == ideal[-tone.SETTLE:]
    assert tm.harmonic_bin(tone.CYCLES, 2, tone.UPDATES) == 102


def test_clock_windows_recover_the_held_levels_and_harmonics():
    levels = tone_levels()
    padded = np.concatenate((levels[-tone.SETTLE:], levels, levels[:1]))
    wave = clocked_wave(padded)
    record, edges = tone.transistor_record(wave, codes_for(levels), OFFSET)
    assert edges[0] == pytest.approx(480 * NS + CLOCK_DELAY, abs=0.1 * PS)
    assert record == pytest.approx(levels, abs=1e-4 * LSB)

    spectrum = tm.sfdr(record, tone.CYCLES)
    assert spectrum.harmonic_dbc(2) == pytest.approx(-60.0, abs=0.01)
    assert spectrum.harmonic_dbc(3) == pytest.approx(-66.0, abs=0.01)

    # windows opened before the step, as with the offset's sign swapped, mix two updates
    early, _ = tone.transistor_record(wave, codes_for(levels), -OFFSET)
    assert np.abs(early - levels).max() > 5 * LSB
    late, _ = tone.transistor_record(wave, codes_for(levels), 2 * OFFSET)
    assert np.abs(late - levels).max() > 3 * LSB


def test_comparison_gives_each_harmonic_and_its_error_in_both_orders():
    measured = tone_levels(hd2=-60.0, hd3=-66.0)
    modelled = tone_levels(hd2=-70.0, hd3=-63.0)
    found = dict(tm.tone_comparison(measured, modelled, tone.CYCLES, LSB))
    assert found["hd2_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert found["model_hd2_dbc"] == pytest.approx(-70.0, abs=0.01)
    assert found["hd2_error_db"] == pytest.approx(-10.0, abs=0.02)
    assert found["hd3_error_db"] == pytest.approx(3.0, abs=0.02)
    assert found["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert found["spur_bin"] == 102
    assert found["model_sfdr_db"] == pytest.approx(63.0, abs=0.01)
    assert found["model_spur_bin"] == 153

    swapped = dict(tm.tone_comparison(modelled, measured, tone.CYCLES, LSB))
    assert swapped["hd2_error_db"] == pytest.approx(10.0, abs=0.02)
    assert swapped["hd3_error_db"] == pytest.approx(-3.0, abs=0.02)


@pytest.mark.parametrize("first, second", [(0.3, -0.5), (-0.5, 0.3)])
def test_update_error_is_the_largest_either_way(first, second):
    measured = tone_levels()
    modelled = measured.copy()
    modelled[100] += first * LSB
    modelled[200] += second * LSB
    found = dict(tm.tone_comparison(measured, modelled, tone.CYCLES, LSB))
    assert found["update_error_lsb"] == pytest.approx(0.5, abs=1e-6)
    assert found["update_error_index"] == (200 if abs(second) > abs(first) else 100)


def test_garbled_records_are_refused():
    levels = tone_levels()
    with pytest.raises(tm.MeasureError):
        tm.tone_comparison(levels, levels[:-1], tone.CYCLES, LSB)
    with pytest.raises(tm.MeasureError):
        tm.tone_comparison(levels, levels, tone.CYCLES, 0.0)
    broken = levels.copy()
    broken[7] = np.nan
    with pytest.raises(tm.MeasureError):
        tm.tone_comparison(levels, broken, tone.CYCLES, LSB)


def test_a_clock_that_stops_or_is_missing_fails():
    levels = tone_levels()
    padded = np.concatenate((levels[-tone.SETTLE:], levels, levels[:1]))
    wave = clocked_wave(padded)
    stopped = dict(wave)
    stopped[linearity.CLOCK] = np.where(wave["time"] > 3000 * NS, 0.0, wave[linearity.CLOCK])
    with pytest.raises(tm.MeasureError, match="rising clock edges"):
        tone.transistor_record(stopped, codes_for(levels), OFFSET)

    skipped = dict(wave)
    skipped[linearity.CLOCK] = np.where(np.abs(wave["time"] - 2000.5 * NS) < 2.4 * NS, 0.0,
                                        wave[linearity.CLOCK])
    with pytest.raises(tm.MeasureError, match="apart"):
        tone.transistor_record(skipped, codes_for(levels), OFFSET)



def test_a_wave_without_its_clock_column_is_refused(tmp_path):
    time = np.arange(4) * NS
    columns = {tone.OUTP: np.zeros(4), tone.OUTN: np.zeros(4), linearity.LSB_Q: np.zeros(4),
               linearity.LSB_QB: np.zeros(4)}
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([time, *columns.values()]), header=" ".join(["time", *columns]), comments="")
    with pytest.raises(tm.MeasureError, match="no column"):
        tone.read_tone_wave(path)
    with pytest.raises(tm.MeasureError, match="cannot read"):
        tone.read_tone_wave(tmp_path / "missing.txt")


def test_model_record_checks_its_codes():
    codes = tone.tone_list()
    rows = len(codes)
    table = {"code": np.array(codes, dtype=float), "outp": np.arange(rows, dtype=float), "outn": np.zeros(rows)}
    record = tone.model_record(table, codes)
    assert record[0] == tone.SETTLE + 1 and len(record) == tone.UPDATES
    table["code"] = np.roll(table["code"], 1)
    with pytest.raises(tm.MeasureError):
        tone.model_record(table, codes)
