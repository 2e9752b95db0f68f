"""Tests of the calibration table on planted carry errors."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import calibration_effect as ce  # noqa: E402
import merge_parallel as mp  # noqa: E402


def write_codes(path, dnl):
    lines = ["code,value_v,settled_v,dnl_lsb,inl_lsb"]
    lines += [f"{code},0,0,{float(value)!r},0" for code, value in enumerate(dnl)]
    path.write_text("\n".join(lines) + "\n")
    return path


def planted(carry_error, static=None):
    """DNL of a ramp whose turn-on updates carry the given excess, in LSB, at each carry."""
    dnl = np.zeros(256)
    for code, error in zip(ce.CARRIES, carry_error):
        dnl[code] += error
        dnl[code + 1] -= error
    for code, value in (static or {}).items():
        dnl[code] += value
    return dnl


def test_carry_figures_find_the_planted_carries(tmp_path):
    errors = [0.05, -0.02, 0.01, 0.12, 0.0, -0.03, 0.04]
    figures = ce.carry_figures(ce.read_dnl(write_codes(tmp_path / "codes.csv", planted(errors, {200: 0.3}))))
    assert figures["at_carry"] == pytest.approx(errors)
    assert figures["carry"] == pytest.approx(0.12)
    assert figures["carry_code"] == 128
    assert figures["dnl"] == pytest.approx(0.3)
    assert figures["dnl_code"] == 200


@pytest.mark.parametrize("first, second", [(0.08, -0.2), (-0.2, 0.08)])
def test_carry_error_takes_the_larger_side(first, second):
    dnl = np.zeros(256)
    dnl[64], dnl[65] = first, second
    figures = ce.carry_figures(dnl)
    assert figures["carry"] == pytest.approx(0.2)
    assert figures["carry_code"] == 64
    assert figures["at_carry"][1] == pytest.approx(first)


def table_of(raw, calibrated, forced=0.2):
    table = {}
    for range_ma in ce.RANGES:
        for corner in ("tt",) + ce.SLOW_AND_FAST:
            table[("held_off", corner, range_ma)] = ce.carry_figures(planted([raw[corner]] * 7))
            table[("calibrated", corner, range_ma)] = ce.carry_figures(planted([calibrated[corner]] * 7))
    table[("forced_typical", "ss_hot", 2)] = ce.carry_figures(planted([forced] * 7))
    return table


def test_acceptance_halves_away_from_tt():
    raw = {"tt": 0.06, "ss_cold": 0.10, "ss_hot": 0.08, "ff_cold": 0.06}
    good = {"tt": 0.05, "ss_cold": 0.05, "ss_hot": -0.03, "ff_cold": 0.02}
    assert all(ok for ok, _ in ce.acceptance(table_of(raw, good)))

    # a step of the wrong sign doubles the error, and tt may not grow
    for corner, value in (("ss_cold", 0.2), ("ss_hot", 0.05), ("tt", 0.07)):
        bad = dict(good, **{corner: value})
        missed = [line for ok, line in ce.acceptance(table_of(raw, bad)) if not ok]
        assert len(missed) == 2 and all(line.startswith(corner) for line in missed)

    missed = [line for ok, line in ce.acceptance(table_of(raw, good, forced=0.6)) if not ok]
    assert missed == ["forced_typical at ss_hot 2 mA: DNL 0.600 LSB, at most 0.5"]


def test_missing_run_is_a_miss():
    raw = {"tt": 0.06, "ss_cold": 0.10, "ss_hot": 0.08, "ff_cold": 0.06}
    table = table_of(raw, raw)
    del table[("calibrated", "ss_cold", 1)]
    assert (False, "ss_cold 1 mA: a run is missing") in ce.acceptance(table)


@pytest.mark.parametrize("text", [
    "",
    "code,value_v\n0,1\n",
    "code,value_v,settled_v,dnl_lsb,inl_lsb\n" + "\n".join(f"{c},0,0,0,0" for c in range(255)),
    "code,value_v,settled_v,dnl_lsb,inl_lsb\n" + "\n".join(f"{c},0,0,{'x' if c == 9 else 0},0" for c in range(256)),
    "code,value_v,settled_v,dnl_lsb,inl_lsb\n" + "\n".join(f"{c},0,0,{'nan' if c == 9 else 0},0" for c in range(256)),
])
def test_garbled_codes_are_refused(tmp_path, text):
    path = tmp_path / "codes.csv"
    path.write_text(text)
    with pytest.raises(ce.TableError):
        ce.read_dnl(path)


def test_missing_codes_file_fails_the_table(tmp_path, capsys):
    assert ce.main(["--collect-only", "--work", str(tmp_path)]) == 2
    assert "cannot read" in capsys.readouterr().err


def write_samples(work, worst):
    """codes.csv of every sample, with worst[(variant, range_ma)] planted at code 77 of sample k as k times it."""
    for variant in ce.MISMATCH_VARIANTS:
        for range_ma in ce.RANGES:
            for sample in range(1, ce.SAMPLES + 1):
                path = ce.sample_codes_file(work, variant, range_ma, sample)
                path.parent.mkdir(parents=True, exist_ok=True)
                write_codes(path, planted([0.01] * 7, {77: sample * worst[(variant, range_ma)]}))


def test_mismatch_table_keeps_raw_and_calibrated_apart(tmp_path):
    worst = {("held_off", 1): 0.02, ("calibrated", 1): 0.01, ("held_off", 2): 0.03, ("calibrated", 2): 0.05}
    write_samples(tmp_path, worst)
    assert ce.main(["--collect-only", "--part", "mismatch", "--work", str(tmp_path)]) == 0
    rows = [line.split(" | ") for line in (tmp_path / "mismatch.md").read_text().splitlines()]
    sample_3 = [row for row in rows if row[0] == "| 2 mA" and row[1] == "3"][0]
    assert float(sample_3[2]) == pytest.approx(0.09)
    assert float(sample_3[3]) == pytest.approx(0.15)
    mean_1 = [row for row in rows if row[0] == "| 1 mA" and row[1] == "mean"][0]
    assert float(mean_1[2]) == pytest.approx(0.02 * 5.5, abs=1e-3)
    assert float(mean_1[3]) == pytest.approx(0.01 * 5.5, abs=1e-3)
    assert float(mean_1[4]) == pytest.approx(0.01)


def test_missing_sample_fails_the_mismatch_table(tmp_path, capsys):
    write_samples(tmp_path, {key: 0.02 for key in [(v, r) for v in ce.MISMATCH_VARIANTS for r in ce.RANGES]})
    ce.sample_codes_file(tmp_path, "calibrated", 2, 7).unlink()
    assert ce.main(["--collect-only", "--part", "mismatch", "--work", str(tmp_path)]) == 2
    assert "sample_7" in capsys.readouterr().err


def test_mismatch_part_runs_the_named_variant_only():
    assert ce.mismatch_variants(None) == ("calibrated", "held_off")
    assert ce.mismatch_variants(["held_off"]) == ("held_off",)
    assert ce.mismatch_variants(["held_off", "calibrated"]) == ("calibrated", "held_off")
    with pytest.raises(ce.TableError):
        ce.mismatch_variants(["forced_slow"])


def test_mismatch_part_refuses_a_forced_variant_before_any_run(tmp_path, capsys):
    assert ce.main(["--part", "mismatch", "--variant", "forced_fast", "--work", str(tmp_path)]) == 2
    assert "forced_fast" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def instances(text):
    """Instance names and subcircuits of a netlist, in the order ngspice expands them."""
    fields = (line.split() for _, line in mp.logical_lines(text))
    return [(line[0], line[-1]) for line in fields if line and line[0][0] in "XxMm"]


def test_held_off_patch_keeps_every_device_in_its_place(tmp_path):
    # ngspice draws a sample's mismatch in the order of instantiation, so the held-off copy must
    # instantiate the same devices in the same order to be the same die.
    shutil.copytree(ROOT / "spice", tmp_path / "spice")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "--forward", "-s", "-i", str(ROOT / ce.PLAN["held_off"][0])],
                   cwd=tmp_path, check=True)
    for folder in ("spice", "rtl"):
        for product in sorted((ROOT / folder).iterdir()):
            copy = tmp_path / folder / product.name
            if product.suffix == ".spice":
                assert instances(copy.read_text()) == instances(product.read_text())
            elif folder == "rtl":
                assert copy.read_text() == product.read_text()
    patched = (tmp_path / "spice/tinfoil_steer.spice").read_text()
    assert patched != (ROOT / "spice/tinfoil_steer.spice").read_text()
    core = [line for line in patched.splitlines() if line.startswith("+ vssd")]
    assert core and core[0].split()[1:13] == ["vssd"] * 12
