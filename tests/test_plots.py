"""Tests of the datasheet plots on synthetic run folders."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots.py"
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
NAMES = ("dnl_inl_1ma.png", "dnl_inl_2ma.png", "dnl_corners.png", "step.png", "spectrum.png")
NS = 1e-9
HIGH = 0.12
LOW = -0.08
TAU = {"tt": 0.3 * NS, "ss_cold": 0.6 * NS}
DNL_SCALE = {"tt": 0.05, "ss_cold": 0.4, "ss_hot": 0.1, "ff_cold": 0.2}
TONE_BIN = 205
SPUR_BIN = 865


# Synthetic runs

def write_codes(path, scale, seed, model=False):
    rng = np.random.default_rng(seed)
    dnl = rng.normal(0, scale, plots.CODES)
    dnl[0] = 0
    dnl[32::32] += 4 * scale
    inl = np.cumsum(dnl)
    inl -= np.linspace(0, inl[-1], plots.CODES)
    value = (np.arange(plots.CODES) + inl) * 0.2 / 255
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        if model:
            handle.write("code,value_v,dnl_lsb,inl_lsb\n")
            for code in range(plots.CODES):
                handle.write(f"{code},{value[code]:.9g},{dnl[code]:.9g},{inl[code]:.9g}\n")
        else:
            handle.write("code,value_v,settled_v,dnl_lsb,inl_lsb\n")
            for code in range(plots.CODES):
                handle.write(f"{code},{value[code]:.9g},{value[code]:.9g},{dnl[code]:.9g},{inl[code]:.9g}\n")
    return path


def step_wave(tau, high=HIGH, low=LOW):
    time = np.arange(467 * NS, 540 * NS + 1e-15, 0.02 * NS)
    vdiff = np.full_like(time, low)
    rising = (time >= plots.RISE) & (time < plots.FALL)
    vdiff[rising] = high + (low - high) * np.exp(-(time[rising] - plots.RISE) / tau)
    start = high + (low - high) * math.exp(-(plots.FALL - plots.RISE) / tau)
    falling = time >= plots.FALL
    vdiff[falling] = low + (start - low) * np.exp(-(time[falling] - plots.FALL) / tau)
    return time, vdiff


def write_step(path, tau):
    time, vdiff = step_wave(tau)
    path.parent.mkdir(parents=True, exist_ok=True)
    columns = np.column_stack([time, 0.6 + vdiff / 2, 0.6 - vdiff / 2,
                               np.full_like(time, 1.8), np.full_like(time, 0.9)])
    np.savetxt(path, columns, fmt="%.12e", header="time v(outp) v(outn) v(cal_done) v(xh.half)", comments="")


def spectrum(seed):
    rng = np.random.default_rng(seed)
    magnitude = rng.uniform(-110, -90, 2049)
    magnitude[0] = -np.inf
    magnitude[TONE_BIN] = 0.0
    magnitude[SPUR_BIN] = -70.0
    return magnitude


def write_spectrum(folder, seed, sfdr=None):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "spectrum.csv", "w") as handle:
        handle.write("bin,frequency_mhz,magnitude_dbc\n")
        for number, value in enumerate(spectrum(seed)):
            handle.write(f"{number},{number * 100 / 2048:.9g},{value:.9g}\n")
    if sfdr is not None:
        (folder / "command.log").write_text(f"sfdr_db = {sfdr}\nspur_bin = {SPUR_BIN}\n")


def make_runs(base):
    runs = base / "runs"
    held_off = base / "held_off"
    for seed, (corner, scale) in enumerate(DNL_SCALE.items()):
        for range_ma in ("1.0", "2.0"):
            run = runs / "linearity" / f"{corner}_range_ma_{range_ma}"
            write_codes(run / "codes.csv", scale, seed)
            if corner == "tt":
                write_codes(run / "model_codes.csv", scale, seed + 10, model=True)
        if corner != "ss_hot":
            write_codes(held_off / "linearity" / f"{corner}_range_ma_2.0" / "codes.csv", 3 * scale, seed + 20)
    # a mismatch sample that would stop the script if it were read
    sample = runs / "linearity" / "ss_cold_range_ma_2.0_sample_3" / "codes.csv"
    sample.parent.mkdir(parents=True)
    sample.write_text("code,value_v\nnot,a number\n")

    for corner, tau in TAU.items():
        write_step(runs / "step" / corner / "wave.txt", tau)
    write_spectrum(runs / "model" / "tt_range_ma_2", 1, sfdr=70.0)
    write_spectrum(runs / "model" / "tt_range_ma_1", 2)
    return runs, held_off


def run_plots(runs, out, *options):
    return subprocess.run([sys.executable, str(SCRIPT), "--runs", str(runs), "--out", str(out),
                           "--label", "run 7, commit abc1234", *options],
                          capture_output=True, text=True, timeout=60)


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    return make_runs(tmp_path_factory.mktemp("plots"))


# Whole script

def test_every_plot_written(synthetic, tmp_path):
    runs, held_off = synthetic
    result = run_plots(runs, tmp_path / "out", "--held-off", str(held_off), "--model", str(runs))
    assert result.returncode == 0, result.stderr
    for name in NAMES:
        data = (tmp_path / "out" / name).read_bytes()
        assert data.startswith(PNG_SIGNATURE), name
        assert len(data) < 100_000, name
    assert result.stdout.count("\n") == 1
    assert "held-off ss_hot" in result.stdout


def test_optional_inputs_left_out(synthetic, tmp_path):
    runs, _ = synthetic
    bare = tmp_path / "bare"
    (bare / "step").mkdir(parents=True)
    (bare / "step" / "tt").symlink_to(runs / "step" / "tt")
    (bare / "linearity").symlink_to(runs / "linearity")
    result = run_plots(bare, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == sorted(NAMES[:4])
    assert result.stdout.startswith("plots: left out ")
    for part in ("--held-off", "spectrum.png", "worst corner of step.png"):
        assert part in result.stdout


@pytest.mark.parametrize("fault, words", [
    ("missing", "cannot read"),
    ("garbled", "not a number"),
    ("header", "header"),
    ("short", "255 codes"),
])
def test_bad_tt_ramp_stops(synthetic, tmp_path, fault, words):
    runs, _ = synthetic
    copy = tmp_path / "runs"
    (copy / "linearity").mkdir(parents=True)
    for run in (runs / "linearity").iterdir():
        if run.name != "tt_range_ma_1.0":
            (copy / "linearity" / run.name).symlink_to(run)
    (copy / "step").symlink_to(runs / "step")
    path = copy / "linearity" / "tt_range_ma_1.0" / "codes.csv"
    if fault != "missing":
        lines = (runs / "linearity" / "tt_range_ma_1.0" / "codes.csv").read_text().splitlines()
        if fault == "garbled":
            lines[100] = "99,0.07,0.07,x,0.01"
        elif fault == "header":
            lines[0] = "code,value_v,dnl_lsb,inl_lsb"
        else:
            lines = lines[:-1]
        path.parent.mkdir()
        path.write_text("\n".join(lines) + "\n")

    result = run_plots(copy, tmp_path / "out")
    assert result.returncode == 2
    assert str(path) in result.stderr and words in result.stderr
    assert result.stderr.count("\n") == 1
    assert not (tmp_path / "out").exists()


def test_missing_step_wave_stops(synthetic, tmp_path):
    runs, _ = synthetic
    copy = tmp_path / "runs"
    copy.mkdir()
    (copy / "linearity").symlink_to(runs / "linearity")
    (copy / "step" / "ss_cold").mkdir(parents=True)
    (copy / "step" / "ss_cold" / "wave.txt").symlink_to(runs / "step" / "ss_cold" / "wave.txt")
    result = run_plots(copy, tmp_path / "out")
    assert result.returncode == 2
    assert str(copy / "step" / "tt" / "wave.txt") in result.stderr
    assert not (tmp_path / "out").exists()


# Helpers

@pytest.mark.parametrize("worse, better", [("ss_cold", "ff_cold"), ("ff_cold", "ss_cold")])
def test_worst_corner(worse, better):
    rng = np.random.default_rng(3)
    figures = {"tt": rng.normal(0, 0.05, 256), worse: rng.normal(0, 0.1, 256), better: rng.normal(0, 0.1, 256)}
    figures[worse][77] = -0.8
    figures[better][140] = 0.6
    assert plots.worst_corner(figures) == worse
    assert plots.shown_corners(figures) == ["tt", worse]
    assert plots.shown_corners({"tt": [0.9], worse: [0.5]}) == ["tt"]


def test_step_levels_and_settling():
    time, vdiff = step_wave(TAU["tt"])
    high, low, lsb = plots.step_levels(time, vdiff)
    assert high == pytest.approx(HIGH, rel=1e-4)
    assert low == pytest.approx(LOW, rel=1e-4)
    assert lsb == pytest.approx((HIGH - LOW) / 255, rel=1e-4)
    # first-order settling from 255 LSB into half an LSB
    assert plots.settling(time, vdiff, high, low, lsb) == pytest.approx(TAU["tt"] * math.log(510), rel=0.02)


def test_settling_ends_with_the_update():
    """A data edge one update after the step, as the step bench has before the fall, is not settling."""
    time, vdiff = step_wave(TAU["tt"])
    high, low, lsb = plots.step_levels(time, vdiff)
    quiet = plots.settling(time, vdiff, high, low, lsb)
    disturbed = vdiff.copy()
    for edge in (plots.FALL - 2.5 * NS, plots.RISE - 2.5 * NS):
        disturbed[(time > edge) & (time < edge + 0.15 * NS)] -= 1.2 * lsb
    assert plots.settling(time, disturbed, high, low, lsb) == pytest.approx(quiet, rel=1e-6)
    # within the update the same disturbance counts, on the rising and on the falling step
    for edge in (plots.RISE, plots.FALL):
        late = vdiff.copy()
        late[(time > edge + 4.0 * NS) & (time < edge + 4.15 * NS)] -= 1.2 * lsb
        assert plots.settling(time, late, high, low, lsb) == pytest.approx(4.15 * NS, rel=0.01)


def test_swapped_outputs_refused():
    time, vdiff = step_wave(TAU["tt"])
    with pytest.raises(plots.PlotError):
        plots.step_levels(time, -vdiff)


def test_sfdr_without_log(tmp_path):
    assert plots.sfdr_of(spectrum(4)) == pytest.approx(70.0)
    write_spectrum(tmp_path / "tt_range_ma_2", 4)
    frequency, magnitude, sfdr = plots.read_spectrum(tmp_path / "tt_range_ma_2")
    assert sfdr == pytest.approx(70.0)
    assert frequency[-1] == pytest.approx(100.0) and magnitude[0] == -np.inf
