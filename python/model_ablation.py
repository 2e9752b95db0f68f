#!/usr/bin/env python3
"""The model bench's tone again with groups of block-run parameters zeroed, to find what sets a harmonic."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

import ts_measure
import ts_model

UPDATES = 4096
CYCLES = 205
SETTLE = 64
UNITS = [2 ** bit for bit in range(ts_model.BINARY)] + [32] * ts_model.UNARY


def read_params(path):
    """Entries of a model parameter file as [name, index, value] rows."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ts_model.BlockError(f"cannot read {path}: {error.strerror or error}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            rows.append([fields[0], int(fields[1]), float(fields[2])])
        except (IndexError, ValueError):
            raise ts_model.BlockError(f"{path} line {number} is not 'name index value': {line!r}") from None
    if not any(name == "i_cell" for name, _, _ in rows):
        raise ts_model.BlockError(f"{path} holds no cell currents")
    return rows


def write_params(rows, path):
    integers = ("cal_setting", "detector")
    lines = [f"{name} {index} {int(value)}" if name in integers else f"{name} {index} {value:.9e}"
             for name, index, value in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def _charge(name):
    return name.startswith("q_")


def _pulse(name):
    return re.match(r"cal_[pn][0-2]$", name) is not None


def variants(rows):
    """Each variant as a function of (name, index, value)."""
    unit = np.mean([value / UNITS[index] for name, index, value in rows if name == "i_cell"])
    table = {(name, index): value for name, index, value in rows}

    def mirrored(name, index, value):
        # a unary turn-off as the turn-on with outp and outn swapped, which keeps only the odd part
        found = re.match(r"q_off_([pn])([0-2])$", name)
        if not found or index < ts_model.BINARY:
            return value
        other = "n" if found[1] == "p" else "p"
        return table[(f"q_on_{other}{found[2]}", index)]

    return {
        "as_run": lambda name, index, value: value,
        "no_pulse_charge": lambda name, index, value: 0.0 if _pulse(name) else value,
        "no_unary_charge": lambda name, index, value: 0.0 if _charge(name) and index >= ts_model.BINARY else value,
        "mirrored_unary_off": mirrored,
        "no_binary_charge": lambda name, index, value: 0.0 if _charge(name) and index < ts_model.BINARY else value,
        "no_conductance": lambda name, index, value: 0.0 if name == "g_cell" else value,
        "equal_units": lambda name, index, value: unit * UNITS[index] if name == "i_cell" else value,
        "ideal": lambda name, index, value: (unit * UNITS[index] if name == "i_cell"
                                             else 0.0 if name == "g_cell" or _charge(name) or _pulse(name)
                                             else value),
    }


def even_charges(rows):
    """Differential charge of each cell's turn-on and turn-off over its three windows, and their sum, in LSB updates.

    A move late by a fixed time gives equal and opposite charges, so only the sum of the two
    folds into even harmonics.
    """
    table = {(name, index): value for name, index, value in rows}
    unit_charge = table[("i_cell", 0)] * ts_model.UPDATE_S
    result = []
    for cell in range(ts_model.CELLS):
        on, off = (sum(table[(f"q_{kind}_p{window}", cell)] - table[(f"q_{kind}_n{window}", cell)]
                       for window in range(3)) / unit_charge for kind in ("on", "off"))
        result.append((cell, on, off, on + off))
    return result


def tone_figures(params, folder, range2, name):
    tone = ts_model.tone_codes(UPDATES, CYCLES)
    table = ts_model.run_model(folder, params, tone[-SETTLE:] + tone, range2, name=name)
    record = (table["outp"] - table["outn"])[SETTLE:SETTLE + UPDATES]
    spectrum = ts_measure.sfdr(record, CYCLES)
    return spectrum.sfdr_db, spectrum.harmonic_dbc(2), spectrum.harmonic_dbc(3)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="model.params of a block run")
    parser.add_argument("--range-ma", type=int, choices=(1, 2), required=True)
    parser.add_argument("--out", required=True, help="folder for the variants and their model runs")
    parser.add_argument("--only", nargs="*", help="variants to run (default: all)")
    args = parser.parse_args(argv)
    try:
        rows = read_params(args.params)
        chosen = variants(rows)
        unknown = sorted(set(args.only or []) - set(chosen))
        if unknown:
            raise ts_model.BlockError(f"no variant {', '.join(unknown)}")
        folder = Path(args.out)
        folder.mkdir(parents=True, exist_ok=True)
        for cell, on, off, total in even_charges(rows):
            print(f"cell {cell}: on {on:+.3f} off {off:+.3f} sum {total:+.3f} LSB")
        for name in args.only or chosen:
            path = folder / f"{name}.params"
            write_params([[n, i, chosen[name](n, i, v)] for n, i, v in rows], path)
            sfdr_db, hd2, hd3 = tone_figures(path, folder, args.range_ma == 2, name)
            print(f"{name}: sfdr_db = {sfdr_db:.2f}, hd2_dbc = {hd2:.2f}, hd3_dbc = {hd3:.2f}")
    except (ts_model.BlockError, ts_measure.MeasureError) as error:
        print(f"model_ablation: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
