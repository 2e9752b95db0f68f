#!/usr/bin/env python3
"""Datasheet curves of tinfoil-steer as small PNGs, from the output of the signoff runs."""

import argparse
import csv
import io
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import ts_measure  # noqa: E402

CODES = 256
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
RANGES = (1.0, 2.0)
CODES_COLUMNS = ("code", "value_v", "settled_v", "dnl_lsb", "inl_lsb")
MODEL_COLUMNS = ("code", "value_v", "dnl_lsb", "inl_lsb")
SPECTRUM_COLUMNS = ("bin", "frequency_mhz", "magnitude_dbc")
RUN_NAME = re.compile(r"(?P<corner>[a-z]+(?:_[a-z]+)?)_range_ma_(?P<range>\d+(?:\.\d+)?)")
SFDR_LINE = re.compile(r"^\s*sfdr_db\s*=\s*(\S+)\s*$", re.MULTILINE)

# step bench, in seconds
RISE = 500e-9
FALL = 520e-9
HOLD = 5e-9  # one update at 200 MS/s, the settle row's hold
HIGH_WINDOW = (510e-9, 515e-9)
LOW_WINDOW = (530e-9, 535e-9)
SHOWN = (495e-9, 540e-9)
STEP_COLUMNS = ("v(outp)", "v(outn)")

SIZE = (6.4, 4.0)
DPI = 100
COLOURS = 96
STYLE = {"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7, "xtick.labelsize": 7.5,
         "ytick.labelsize": 7.5, "grid.linewidth": 0.3, "axes.grid": True}
TRANSISTORS = "transistors (schematic with extracted array)"
MODEL = "model"
ON_COLOUR = "C0"
HELD_OFF_COLOUR = "C3"


class PlotError(Exception):
    pass


@dataclass
class Ramp:
    dnl: np.ndarray
    inl: np.ndarray
    model: tuple = None


@dataclass
class Step:
    time: np.ndarray
    vdiff: np.ndarray
    high: float
    low: float
    lsb: float
    settle: float


@dataclass
class Data:
    ramps: dict = field(default_factory=dict)
    held_off: dict = field(default_factory=dict)
    steps: dict = field(default_factory=dict)
    spectra: dict = field(default_factory=dict)
    left_out: list = field(default_factory=list)


# Reading

def read_table(path, columns):
    """Columns of a CSV file whose header must be exactly columns."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror or error}") from None
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise PlotError(f"{path} is empty")
    header = tuple(name.strip() for name in lines[0][1].split(","))
    if header != columns:
        raise PlotError(f"{path}: the header is {','.join(header)}, not {','.join(columns)}")

    rows = []
    for number, record in zip((number for number, _ in lines[1:]), csv.reader(line for _, line in lines[1:])):
        if len(record) != len(columns):
            raise PlotError(f"{path} line {number}: {len(record)} fields, not {len(columns)}")
        try:
            rows.append([float(value) for value in record])
        except ValueError:
            raise PlotError(f"{path} line {number}: a value is not a number") from None
    if not rows:
        raise PlotError(f"{path} has a header but no rows")
    table = np.array(rows)
    return {name: table[:, n] for n, name in enumerate(columns)}


def read_codes(path, columns=CODES_COLUMNS):
    """DNL and INL of codes 0 .. 255 from a linearity bench's codes.csv or model_codes.csv."""
    table = read_table(path, columns)
    codes = table["code"]
    if len(codes) != CODES:
        raise PlotError(f"{path} holds {len(codes)} codes, not {CODES}")
    if not np.array_equal(codes, np.arange(CODES)):
        raise PlotError(f"{path} does not hold codes 0 to {CODES - 1} in order")
    if not (np.isfinite(table["dnl_lsb"]).all() and np.isfinite(table["inl_lsb"]).all()):
        raise PlotError(f"{path} holds a DNL or INL that is not finite")
    return table["dnl_lsb"], table["inl_lsb"]


def corner_runs(folder, range_ma):
    """Nominal run folders of one range in a bench folder, by corner.

    The mismatch samples (tt_range_ma_2.0_sample_3) do not match the name and are never read.
    """
    runs = {}
    if folder.is_dir():
        for path in folder.iterdir():
            match = RUN_NAME.fullmatch(path.name)
            if (match and path.is_dir() and match["corner"] in CORNERS
                    and float(match["range"]) == range_ma):
                runs[match["corner"]] = path
    return {corner: runs[corner] for corner in CORNERS if corner in runs}


def read_ramps(spec, range_ma, left_out, what):
    """Ramps of one range by corner. The tt run is required, the other corners are optional."""
    folder = spec / "linearity"
    runs = corner_runs(folder, range_ma)
    runs.setdefault("tt", folder / f"tt_range_ma_{range_ma:.1f}")
    ramps = {}
    for corner, run in runs.items():
        path = run / "codes.csv"
        if corner != "tt" and not path.exists():
            left_out.append(f"{corner} of {what} (no {path})")
            continue
        model = None
        if (run / "model_codes.csv").exists():
            model = read_codes(run / "model_codes.csv", MODEL_COLUMNS)
        ramps[corner] = Ramp(*read_codes(path), model)
    return ramps


def step_levels(time, vdiff):
    """Settled high and low differential outputs of the step bench and its LSB."""
    try:
        high = ts_measure.window_means(time, vdiff, HIGH_WINDOW[0], HIGH_WINDOW[1])[0]
        low = ts_measure.window_means(time, vdiff, LOW_WINDOW[0], LOW_WINDOW[1])[0]
    except ts_measure.MeasureError as error:
        raise PlotError(str(error)) from None
    if not high > low:
        raise PlotError("the output does not settle higher after code 255 than after code 0 "
                        "(outputs swapped?)")
    return float(high), float(low), float((high - low) / (CODES - 1))


def settled_value(time, high, low):
    """Final value that the output heads for at each instant: code 255 from 500 ns, code 0 from 520 ns."""
    return np.where((time >= RISE) & (time < FALL), high, low)


def settling(time, vdiff, high, low, lsb):
    """Longer of the two settling times into the +-0.5 LSB band within the update after each
    edge, in seconds, as the settle row reads them (--hold-ns 5 in signoff/tinfoil_steer.toml).
    The next code's data move 2.5 ns before the following edge and are not part of the step."""
    rise = ts_measure.settle_time(time, vdiff, RISE, RISE + HOLD, lsb / 2, high)
    fall = ts_measure.settle_time(time, vdiff, FALL, FALL + HOLD, lsb / 2, low)
    return max(rise, fall)


def read_step(path):
    try:
        wave = ts_measure.read_wave(path, STEP_COLUMNS)
    except ts_measure.MeasureError as error:
        raise PlotError(str(error)) from None
    time = wave["time"]
    if time[0] > SHOWN[0] or time[-1] < LOW_WINDOW[1]:
        raise PlotError(f"{path} runs from {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns, "
                        f"not over {SHOWN[0] * 1e9:.4g} to {LOW_WINDOW[1] * 1e9:.4g} ns")
    vdiff = wave["v(outp)"] - wave["v(outn)"]
    try:
        high, low, lsb = step_levels(time, vdiff)
    except PlotError as error:
        raise PlotError(f"{path}: {error}") from None
    return Step(time, vdiff, high, low, lsb, settling(time, vdiff, high, low, lsb))


def read_steps(spec, left_out):
    steps = {}
    for corner in CORNERS:
        path = spec / "step" / corner / "wave.txt"
        if corner == "tt" or path.exists():
            steps[corner] = read_step(path)
    if len(steps) == 1:
        left_out.append("the worst corner of step.png (no corner but tt)")
    return steps


def sfdr_of(magnitude):
    """SFDR in dB from a spectrum in dBc, leaving out DC and the fundamental."""
    others = np.array(magnitude, dtype=float)
    others[0] = -np.inf
    others[int(np.argmax(others))] = -np.inf
    if not np.isfinite(others).any():
        raise PlotError("the spectrum holds no spur")
    return float(-np.max(others))


def read_spectrum(run):
    path = run / "spectrum.csv"
    table = read_table(path, SPECTRUM_COLUMNS)
    magnitude = table["magnitude_dbc"]
    if len(magnitude) < 3 or not np.array_equal(table["bin"], np.arange(len(magnitude))):
        raise PlotError(f"{path} does not hold bins 0 to N in order")
    if np.isnan(magnitude).any() or (magnitude == np.inf).any() or not np.isfinite(table["frequency_mhz"]).all():
        raise PlotError(f"{path} holds a value that is not a number, or is +inf")

    log = run / "command.log"
    found = SFDR_LINE.search(log.read_text(errors="replace")) if log.exists() else None
    if found:
        try:
            sfdr = float(found[1])
        except ValueError:
            raise PlotError(f"{log}: sfdr_db = {found[1]} is not a number") from None
    else:
        try:
            sfdr = sfdr_of(magnitude)
        except PlotError as error:
            raise PlotError(f"{path}: {error}") from None
    return table["frequency_mhz"], magnitude, sfdr


def read_spectra(spec, required, left_out):
    """Model spectra of the tt corner by range. The 2 mA range is required when --model is given."""
    folder = spec / "model"
    spectra = {}
    for range_ma in (2.0, 1.0):
        run = corner_runs(folder, range_ma).get("tt")
        if run is not None and (run / "spectrum.csv").exists():
            spectra[range_ma] = read_spectrum(run)
        elif range_ma == 2.0 and required:
            raise PlotError(f"cannot read {(run or folder / 'tt_range_ma_2') / 'spectrum.csv'}: "
                            "no such file")
        elif range_ma == 2.0:
            left_out.append(f"spectrum.png (no {folder / 'tt_range_ma_2' / 'spectrum.csv'})")
            return spectra
        else:
            left_out.append(f"the 1 mA range of spectrum.png (no {folder / 'tt_range_ma_1' / 'spectrum.csv'})")
    return spectra


def read_all(runs, held_off, model):
    """Every input of every plot, before any plot is drawn."""
    data = Data()
    for range_ma in RANGES:
        what = f"dnl_inl_{range_ma:g}ma.png"
        data.ramps[range_ma] = read_ramps(runs, range_ma, data.left_out, what)
        if len(data.ramps[range_ma]) == 1:
            data.left_out.append(f"the worst corner of {what} (no corner but tt)")

    if held_off is None:
        data.left_out.append("the held-off curves of dnl_corners.png (no --held-off)")
    else:
        folder = held_off / "linearity"
        runs_held_off = corner_runs(folder, 2.0)
        for corner in data.ramps[2.0]:
            path = runs_held_off.get(corner, folder / f"{corner}_range_ma_2.0") / "codes.csv"
            if path.exists():
                data.held_off[corner] = Ramp(*read_codes(path))
            else:
                data.left_out.append(f"the held-off {corner} curve of dnl_corners.png (no {path})")

    data.steps = read_steps(runs, data.left_out)
    data.spectra = read_spectra(model or runs, model is not None, data.left_out)
    return data


# Choices

def worst_corner(figures):
    """Corner with the largest magnitude in its figures, the first one in CORNERS on a tie."""
    if not figures:
        raise PlotError("no corner to pick the worst from")
    order = sorted(figures, key=lambda corner: CORNERS.index(corner) if corner in CORNERS else len(CORNERS))
    return max(order, key=lambda corner: float(np.max(np.abs(figures[corner]))))


def shown_corners(figures):
    """tt and the worst corner, or tt alone when it is the worst."""
    if "tt" not in figures:
        raise PlotError("the tt corner is missing")
    worst = worst_corner(figures)
    return ["tt"] if worst == "tt" else ["tt", worst]


# Plots

def new_figure(rows, columns, title, label, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, squeeze=False,
                                layout="constrained", **options)
    figure.suptitle(title, fontsize=10)
    figure.text(0.995, 0.005, label, ha="right", va="bottom", fontsize=6.5, color="0.4")
    return figure, axes


def save(figure, path):
    # A palette image is a third of the size of the RGBA one, and the plots hold few colours.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(COLOURS).save(path, optimize=True)


def corner_names(corners, worst):
    return {corner: f"{corner} (worst)" if corner == worst else corner for corner in corners}


def plot_dnl_inl(ramps, range_ma, label, path):
    corners = shown_corners({corner: ramp.dnl for corner, ramp in ramps.items()})
    names = corner_names(corners, worst_corner({corner: ramp.dnl for corner, ramp in ramps.items()}))
    with_model = any(ramps[corner].model is not None for corner in corners)
    title = f"DNL and INL, {range_ma:g} mA range, {TRANSISTORS}" + (" and model" if with_model else "")
    figure, axes = new_figure(2, 1, title, label, sharex=True)
    dnl_axis, inl_axis = axes[:, 0]
    code = np.arange(CODES)
    for colour, corner in zip(("C0", "C1"), corners):
        ramp = ramps[corner]
        dnl_axis.plot(code, ramp.dnl, color=colour, linewidth=0.9, label=names[corner])
        inl_axis.plot(code, ramp.inl, color=colour, linewidth=0.9, label=names[corner])
        if ramp.model is not None:
            dnl_axis.plot(code, ramp.model[0], color=colour, linewidth=0.5, linestyle="--",
                          label=f"{corner} {MODEL}")
    dnl_axis.set_ylabel("DNL (LSB)")
    inl_axis.set_ylabel("INL (LSB)")
    inl_axis.set_xlabel("code")
    inl_axis.set_xlim(0, CODES - 1)
    dnl_axis.legend(loc="upper left", ncols=2)
    save(figure, path)


def plot_dnl_corners(ramps, held_off, label, path):
    if "tt" not in ramps:
        raise PlotError("the tt corner is missing")
    corners = list(ramps)
    columns = 1 if len(corners) == 1 else 2
    rows = (len(corners) + columns - 1) // columns
    title = f"DNL at each corner, 2 mA range, {TRANSISTORS}"
    figure, axes = new_figure(rows, columns, title, label, sharex=True, sharey=True)
    code = np.arange(CODES)
    for axis, corner in zip(axes.flat, corners):
        if corner in held_off:
            axis.plot(code, held_off[corner].dnl, color=HELD_OFF_COLOUR, linewidth=0.6,
                      label="calibration held off")
        axis.plot(code, ramps[corner].dnl, color=ON_COLOUR, linewidth=0.8, label="calibration on")
        axis.set_title(corner if corner in held_off or not held_off else f"{corner} (no held-off run)", pad=2)
    for axis in axes.flat[len(corners):]:
        axis.set_visible(False)
    for axis in axes[:, 0]:
        axis.set_ylabel("DNL (LSB)")
    for axis in axes[-1, :]:
        axis.set_xlabel("code")
    axes[0, 0].set_xlim(0, CODES - 1)
    axes[0, 0].legend(loc="upper left")
    save(figure, path)


def plot_step(steps, label, path):
    corners = shown_corners({corner: [step.settle] for corner, step in steps.items()})
    names = corner_names(corners, worst_corner({corner: [step.settle] for corner, step in steps.items()}))
    title = f"Full-scale step, 2 mA range, {TRANSISTORS}"
    figure, axes = new_figure(2, 1, title, label, sharex=True, height_ratios=(3, 2))
    output_axis, error_axis = axes[:, 0]
    for colour, corner in zip(("C0", "C1"), corners):
        step = steps[corner]
        shown = (step.time >= SHOWN[0]) & (step.time <= SHOWN[1])
        time = step.time[shown] * 1e9
        vdiff = step.vdiff[shown]
        error = (vdiff - settled_value(step.time[shown], step.high, step.low)) / step.lsb
        name = f"{names[corner]}, settles in {step.settle * 1e9:.2f} ns"
        output_axis.plot(time, vdiff * 1e3, color=colour, linewidth=0.9, label=name)
        error_axis.plot(time, error, color=colour, linewidth=0.9)
    error_axis.axhspan(-0.5, 0.5, color="0.85", label="+-0.5 LSB")
    for edge in (RISE, FALL):
        error_axis.axvline(edge * 1e9, color="0.5", linewidth=0.5, linestyle=":")
    output_axis.set_ylabel("differential output (mV)")
    error_axis.set_ylabel("error to final (LSB)")
    error_axis.set_xlabel("time (ns)")
    error_axis.set_ylim(-4, 4)
    error_axis.set_xlim(SHOWN[0] * 1e9, SHOWN[1] * 1e9)
    output_axis.legend(loc="center right")
    error_axis.legend(loc="upper right")
    save(figure, path)


def plot_spectrum(spectra, label, path):
    ranges = sorted(spectra, reverse=True)
    frequency, magnitude, _ = spectra[ranges[0]]
    tone = frequency[int(np.argmax(magnitude[1:])) + 1]
    title = f"Output spectrum, {tone:.2f} MHz tone, tt corner, {MODEL}"
    figure, axes = new_figure(len(ranges), 1, title, label, sharex=True, sharey=True)
    lowest = min(np.min(magnitude[np.isfinite(magnitude)]) for _, magnitude, _ in spectra.values())
    floor = max(10 * np.floor(lowest / 10), -200.0)
    for axis, colour, range_ma in zip(axes[:, 0], ("C0", "C1"), ranges):
        frequency, magnitude, sfdr = spectra[range_ma]
        # a bin of exactly zero reads -inf, so it is drawn at the floor
        axis.plot(frequency, np.maximum(magnitude, floor), color=colour, linewidth=0.5,
                  label=f"{range_ma:g} mA range, SFDR {sfdr:.1f} dB")
        axis.set_ylabel("magnitude (dBc)")
        axis.legend(loc="upper right")
    axes[0, 0].set_xlim(0, 100)
    axes[0, 0].set_ylim(floor, 5)
    axes[-1, 0].set_xlabel("frequency (MHz)")
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="spec folder of the runs, with linearity/ and step/")
    parser.add_argument("--held-off", help="spec folder of the linearity runs with the calibration held off")
    parser.add_argument("--model", help="spec folder of the model runs, with model/ (default: --runs)")
    parser.add_argument("--out", default=str(ROOT / "doc/plots"), help="folder for the PNGs")
    parser.add_argument("--label", required=True, help="run and commit, printed in a corner of each plot")
    args = parser.parse_args(argv)
    out = Path(args.out)
    plt.rcParams.update(STYLE)

    try:
        data = read_all(Path(args.runs), args.held_off and Path(args.held_off), args.model and Path(args.model))
        out.mkdir(parents=True, exist_ok=True)
        for range_ma in RANGES:
            plot_dnl_inl(data.ramps[range_ma], range_ma, args.label, out / f"dnl_inl_{range_ma:g}ma.png")
        plot_dnl_corners(data.ramps[2.0], data.held_off, args.label, out / "dnl_corners.png")
        plot_step(data.steps, args.label, out / "step.png")
        if data.spectra:
            plot_spectrum(data.spectra, args.label, out / "spectrum.png")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2

    if data.left_out:
        print("plots: left out " + ", ".join(data.left_out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
