#!/usr/bin/env python3
"""Tone bench: a coherent tone through the whole circuit, and the model on the same codes."""

import csv
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))
import linearity  # noqa: E402
import ts_measure  # noqa: E402
import ts_model  # noqa: E402

# 51 cycles in 1024 updates is 9.96 MHz at 200 MS/s, coherent and odd like the model bench's tone.
UPDATES = 1024
CYCLES = 51
# updates of the tone before the record, the same for the transistors and the model
SETTLE = 8
OUTP = "v(outp)"
OUTN = "v(outn)"


def tone_list():
    """Code held through calibration, the settling updates, the record and one update to close it."""
    tone = ts_model.tone_codes(UPDATES, CYCLES)
    return tone[-SETTLE - 1:] + tone + tone[:1]


def read_tone_wave(path):
    return ts_measure.read_wave(path, [OUTP, OUTN, linearity.CLOCK, linearity.LSB_Q, linearity.LSB_QB])


def transistor_record(wave, codes, offset):
    """Differential mean of each record update, in windows that open offset after each clock edge.

    The first clock edge after FIRST_DATA_NS loads codes[1], so window k holds codes[k + 1].
    """
    edges = ts_measure.clock_edges(wave["time"], wave[linearity.CLOCK], linearity.FIRST_DATA_NS * 1e-9,
                                   len(codes))
    values = (ts_measure.clocked_means(wave["time"], wave[OUTP], edges, offset)
              - ts_measure.clocked_means(wave["time"], wave[OUTN], edges, offset))
    return values[SETTLE:SETTLE + UPDATES], edges


def model_record(table, codes):
    """The model's differential mean of each record update, row k of its table holding codes[k]."""
    first = SETTLE + 1
    if not np.array_equal(table["code"][first:first + UPDATES].astype(int), codes[first:first + UPDATES]):
        raise ts_measure.MeasureError("the model's table does not hold the tone's codes in the record")
    return (table["outp"] - table["outn"])[first:first + UPDATES]


def lsb_delay(wave, edges):
    """Mean delay from a clock edge to the LSB driver's crossing, over the updates where it moves."""
    found = ts_measure.cross_pair(wave["time"], wave[linearity.LSB_Q], wave[linearity.LSB_QB])
    found = found[(found > edges[0]) & (found < edges[-1])]
    if found.size == 0:
        raise ts_measure.MeasureError("the LSB driver never crosses during the tone")
    return float(np.mean(found - edges[np.searchsorted(edges, found) - 1]))


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    if not linearity.logic_ready("tone"):
        return 1
    range_ma = float(os.environ.get("SIGNOFF_RANGE_MA", "2"))
    range2 = range_ma > 1.5
    codes = tone_list()
    stop_ns = linearity.FIRST_DATA_NS + len(codes) * linearity.UPDATE_NS
    if not linearity.simulate(run, linearity.deck(int(range_ma), stop_ns, codes, "tone"), "tone"):
        return 1

    folder = run / "blocks"
    try:
        blocks = ts_model.run_blocks(folder, float(os.environ["SIGNOFF_VDD"]), range2)
        blocks.write(folder / "model.params")
        table = ts_model.run_model(folder, folder / "model.params", codes, range2, name="tone")
        wave = read_tone_wave(run / "wave.txt")
        transistors, edges = transistor_record(wave, codes, blocks.clock_offset)
        model = model_record(table, codes)
        lsb = 2 * ts_model.R_LOAD * blocks.current.sum() / ts_measure.FULL_CODE
        figures = ts_measure.tone_comparison(transistors, model, CYCLES, lsb)
        figures += [("offset_ns", blocks.clock_offset * 1e9), ("tone_lsb_delay_ns", lsb_delay(wave, edges) * 1e9)]
    except (ts_model.BlockError, ts_measure.MeasureError) as error:
        print(f"tone: {error}", file=sys.stderr)
        return 1

    with open(run / "tone.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("update", "code", "transistors_v", "model_v"))
        for update, (code, measured, modelled) in enumerate(zip(codes[SETTLE + 1:], transistors, model)):
            writer.writerow((update, code, f"{measured:.9g}", f"{modelled:.9g}"))
    for name, value in figures:
        print(f"{name} = {ts_measure._format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
