"""Every deck that writes a waveform for the post-processing prints 17 significant digits.

With ngspice's default of 11, a breakpoint and the short step after it can print as the same
time, and ts_measure refuses a time column that does not increase.
"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WRITERS = ["benches/fullscale.sp", "benches/function.sp", "benches/step.sp", "benches/supply.sp",
           "benches/linearity.py", "python/ts_model.py"]


def control_lines(path):
    return [line.strip() for line in (ROOT / path).read_text().splitlines()]


def test_every_wrdata_follows_numdgt_16():
    found = 0
    for path in WRITERS:
        lines = control_lines(path)
        for index, line in enumerate(lines):
            if line.startswith("wrdata"):
                found += 1
                before = [earlier for earlier in lines[:index] if earlier.startswith("set numdgt")]
                assert before and before[-1] == "set numdgt=16", f"{path}: {line}"
    assert found == len(WRITERS)


def test_no_other_deck_writes_a_waveform():
    decks = [path.relative_to(ROOT).as_posix() for folder in ("benches", "python")
             for path in (ROOT / folder).glob("*") if path.suffix in (".sp", ".py", ".spice")]
    writers = [path for path in decks if re.search(r"^\s*wrdata", (ROOT / path).read_text(), re.MULTILINE)]
    assert sorted(writers) == sorted(WRITERS)
