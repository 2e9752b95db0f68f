#!/usr/bin/env python3
"""Linearity ramps with the calibration on, held off and with the class forced, in one table."""

import argparse
import csv
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/tinfoil_steer.toml"
CODES = 256
CARRIES = tuple(32 * k for k in range(1, 8))
SLOW_AND_FAST = ("ss_cold", "ss_hot", "ff_cold")

# variant: (test patch or None, corners)
PLAN = {
    "calibrated": (None, ("tt", "ss_cold", "ss_hot", "ff_cold")),
    "held_off": ("tests/calibration/held_off.patch", ("tt", "ss_cold", "ss_hot", "ff_cold")),
    "forced_typical": ("tests/calibration/forced_typical.patch", ("ss_hot", "ff_cold")),
    "forced_slow": ("tests/calibration/forced_slow.patch", ("ff_cold",)),
    "forced_fast": ("tests/calibration/forced_fast.patch", ("ss_hot",)),
}
RANGES = (1, 2)

# mismatch samples at tt, the same fixed seeds as the dnl_mismatch row
SAMPLES = 10
MISMATCH_VARIANTS = ("calibrated", "held_off")


class TableError(Exception):
    pass


# Reading and figures

def read_dnl(path):
    """DNL of codes 0 .. 255 from a linearity bench's codes.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror or error}") from None
    if not rows or "code" not in rows[0] or "dnl_lsb" not in rows[0]:
        raise TableError(f"{path} has no code and dnl_lsb columns")
    try:
        codes = [int(row["code"]) for row in rows]
        dnl = np.array([float(row["dnl_lsb"]) for row in rows])
    except (TypeError, ValueError):
        raise TableError(f"{path} holds a value that is not a number") from None
    if codes != list(range(CODES)):
        raise TableError(f"{path} does not hold codes 0 to {CODES - 1} in order")
    if not np.isfinite(dnl).all():
        raise TableError(f"{path} holds a DNL that is not finite")
    return dnl


def carry_figures(dnl):
    """DNL at each major carry and the worst carry error.

    A unary cell turns on in the update of code 32k, so its carry error shows as opposite DNL at
    codes 32k and 32k + 1. The carry error of a carry is the larger magnitude of the two.
    """
    dnl = np.asarray(dnl, dtype=float)
    at_carry = [float(dnl[code]) for code in CARRIES]
    after = [float(dnl[code + 1]) for code in CARRIES]
    errors = [max(abs(a), abs(b)) for a, b in zip(at_carry, after)]
    worst = int(np.argmax(np.abs(dnl)))
    return {"dnl": float(abs(dnl[worst])), "dnl_code": worst, "carry": max(errors),
            "carry_code": CARRIES[int(np.argmax(errors))], "at_carry": at_carry}


def acceptance(table):
    """Checks of the calibration against the raw carry error, one line each."""
    lines = []
    for range_ma in RANGES:
        for corner in ("tt",) + SLOW_AND_FAST:
            raw = table.get(("held_off", corner, range_ma))
            calibrated = table.get(("calibrated", corner, range_ma))
            if raw is None or calibrated is None:
                lines.append((False, f"{corner} {range_ma} mA: a run is missing"))
                continue
            bound = raw["carry"] if corner == "tt" else raw["carry"] / 2
            rule = "no larger than raw" if corner == "tt" else "at most half of raw"
            lines.append((calibrated["carry"] <= bound,
                          f"{corner} {range_ma} mA: calibrated carry {calibrated['carry']:.3f} LSB, "
                          f"raw {raw['carry']:.3f} LSB, {rule}"))
    for (variant, corner, range_ma), figures in sorted(table.items()):
        if variant.startswith("forced"):
            lines.append((figures["dnl"] <= 0.5,
                          f"{variant} at {corner} {range_ma} mA: DNL {figures['dnl']:.3f} LSB, at most 0.5"))
    return lines


def markdown(table):
    header = ("| variant | corner | range | worst DNL | at code | worst carry | "
              + " | ".join(f"{code}" for code in CARRIES) + " |")
    rule = "| --- " * (6 + len(CARRIES)) + "|"
    rows = [header, rule]
    for (variant, corner, range_ma), figures in sorted(table.items(), key=lambda item: (item[0][1], item[0][2], item[0][0])):
        carries = " | ".join(f"{value:+.3f}" for value in figures["at_carry"])
        rows.append(f"| {variant} | {corner} | {range_ma} mA | {figures['dnl']:.3f} | {figures['dnl_code']} | "
                    f"{figures['carry']:.3f} | {carries} |")
    return "\n".join(rows) + "\n"


def mismatch_table(table):
    """Worst DNL and worst carry of every sample and range, raw against calibrated."""
    rows = ["| range | sample | raw worst DNL | calibrated worst DNL | raw worst carry | calibrated worst carry |",
            "| --- " * 6 + "|"]
    for range_ma in RANGES:
        for sample in range(1, SAMPLES + 1):
            raw = table[("held_off", range_ma, sample)]
            calibrated = table[("calibrated", range_ma, sample)]
            rows.append(f"| {range_ma} mA | {sample} | {raw['dnl']:.3f} | {calibrated['dnl']:.3f} | "
                        f"{raw['carry']:.3f} | {calibrated['carry']:.3f} |")
        means = [np.mean([table[(variant, range_ma, k)][key] for k in range(1, SAMPLES + 1)])
                 for key in ("dnl", "carry") for variant in MISMATCH_VARIANTS[::-1]]
        rows.append(f"| {range_ma} mA | mean | " + " | ".join(f"{value:.3f}" for value in means) + " |")
    return "\n".join(rows) + "\n"


# Runs

def prepare_copy(name, patch, work):
    copy = work / name
    if copy.exists():
        shutil.rmtree(copy)
    ignore = shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache")
    shutil.copytree(ROOT, copy, ignore=ignore)
    if patch:
        subprocess.run(["patch", "-p1", "--forward", "-s", "-i", str(ROOT / patch)], cwd=copy, check=True)
    subprocess.run(["make", "-s", "netlists"], cwd=copy, check=True, stdout=subprocess.DEVNULL)
    return copy


def run_variant(variant, work, jobs, options):
    patch, corners = PLAN[variant]
    copy = prepare_copy(variant, patch, work)
    # one call for both ranges, because each signoff sim empties its output folder first
    ranges = ",".join(str(range_ma) for range_ma in RANGES)
    # signoff sim also exits non-zero for the model's rows that no ramp can meet yet, so a failed
    # ramp shows as its missing codes.csv when the table is read.
    environment = dict(os.environ, TS_LINEARITY_OPTIONS=options)
    subprocess.run(["signoff", "sim", CONFIG, "linearity", "--corner", ",".join(corners),
                    "--at", f"range_ma={ranges}", "--samples", "0", "-j", str(jobs)],
                   cwd=copy, check=False, env=environment)


def run_mismatch(variant, work, jobs, options):
    """The mismatch samples at tt in both ranges, in a copy of its own."""
    copy = prepare_copy(f"{variant}_mismatch", PLAN[variant][0], work)
    ranges = ",".join(str(range_ma) for range_ma in RANGES)
    environment = dict(os.environ, TS_LINEARITY_OPTIONS=options)
    subprocess.run(["signoff", "sim", CONFIG, "linearity", "--corner", "tt", "--at", f"range_ma={ranges}",
                    "--samples", str(SAMPLES), "-j", str(jobs)], cwd=copy, check=False, env=environment)


def codes_file(work, variant, corner, range_ma):
    return (work / variant / "build/signoff/tinfoil_steer.sim.linearity/spec/linearity"
            / f"{corner}_range_ma_{range_ma:.1f}" / "codes.csv")


def sample_codes_file(work, variant, range_ma, sample):
    return (work / f"{variant}_mismatch" / "build/signoff/tinfoil_steer.sim.linearity/spec/linearity"
            / f"tt_range_ma_{range_ma:.1f}_sample_{sample}" / "codes.csv")


def collect(work):
    table = {}
    for variant, (_, corners) in PLAN.items():
        for corner in corners:
            for range_ma in RANGES:
                table[(variant, corner, range_ma)] = carry_figures(
                    read_dnl(codes_file(work, variant, corner, range_ma)))
    return table


def collect_mismatch(work):
    table = {}
    for variant in MISMATCH_VARIANTS:
        for range_ma in RANGES:
            for sample in range(1, SAMPLES + 1):
                table[(variant, range_ma, sample)] = carry_figures(
                    read_dnl(sample_codes_file(work, variant, range_ma, sample)))
    return table


def mismatch_variants(chosen):
    """The mismatch part's variants that --variant names, or both when it names none."""
    if not chosen:
        return MISMATCH_VARIANTS
    unknown = sorted(set(chosen) - set(MISMATCH_VARIANTS))
    if unknown:
        raise TableError(f"the mismatch part runs only {', '.join(MISMATCH_VARIANTS)}, not {', '.join(unknown)}")
    return tuple(variant for variant in MISMATCH_VARIANTS if variant in chosen)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build/calibration"), help="folder for the copies")
    parser.add_argument("--jobs", type=int, default=2, help="cores for each signoff sim")
    # The steps are a few hundredths of an LSB, and at the default reltol the carries move by up to
    # 0.03 LSB from run to run of slightly different netlists, so the table is made ten times tighter.
    parser.add_argument("--options", default="reltol=1e-4", help="ngspice options of every ramp")
    parser.add_argument("--collect-only", action="store_true", help="read the runs already made")
    parser.add_argument("--variant", action="append", choices=sorted(PLAN), help="run only these variants")
    parser.add_argument("--part", choices=("corners", "mismatch", "both"), default="both",
                        help="the corner table, the mismatch samples at tt, or both")
    args = parser.parse_args(argv)
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    corners = args.part in ("corners", "both")
    mismatch = args.part in ("mismatch", "both")

    if not args.collect_only:
        try:
            samples_to_run = mismatch_variants(args.variant) if mismatch else ()
        except TableError as error:
            print(f"calibration_effect: {error}", file=sys.stderr)
            return 2
        if corners:
            for variant in args.variant or PLAN:
                run_variant(variant, work, args.jobs, args.options)
        for variant in samples_to_run:
            run_mismatch(variant, work, args.jobs, args.options)
    try:
        table = collect(work) if corners else None
        samples = collect_mismatch(work) if mismatch else None
    except TableError as error:
        print(f"calibration_effect: {error}", file=sys.stderr)
        return 2

    checks = []
    if table is not None:
        checks = acceptance(table)
        text = markdown(table)
        text += "\n" + "\n".join(f"- {'met' if ok else 'MISSED'}: {line}" for ok, line in checks) + "\n"
        (work / "table.md").write_text(text)
        print(text)
    if samples is not None:
        text = mismatch_table(samples)
        (work / "mismatch.md").write_text(text)
        print(text)
    return 0 if all(ok for ok, _ in checks) else 1


if __name__ == "__main__":
    sys.exit(main())
