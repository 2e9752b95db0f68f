#!/usr/bin/env python3
"""Model bench: block runs at the corner, then a coherent 10 MHz tone through the model."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
import ts_measure  # noqa: E402
import ts_model  # noqa: E402

# 205 cycles in 4096 updates is 10.01 MHz at 200 MS/s. 205 is odd, so the tone visits every
# code phase once and the 8-bit quantisation error spreads over the bins.
UPDATES = 4096
CYCLES = 205
# updates of the tone before the record, so that the record starts in its steady state
SETTLE = 64


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    range2 = float(os.environ.get("SIGNOFF_RANGE_MA", "2")) > 1.5
    folder = run / "blocks"
    tone = ts_model.tone_codes(UPDATES, CYCLES)
    codes = tone[-SETTLE:] + tone
    try:
        blocks = ts_model.run_blocks(folder, float(os.environ["SIGNOFF_VDD"]), range2)
        blocks.write(folder / "model.params")
        table = ts_model.run_model(run, folder / "model.params", codes, range2, name="tone")
    except (ts_model.BlockError, ts_measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return ts_measure.main(["sfdr", "--means", str(run / "tone_means.txt"), "--first",
                            str(int(table["update"][SETTLE])), "--updates", str(UPDATES),
                            "--cycles", str(CYCLES), "--csv", str(run / "spectrum.csv")])


if __name__ == "__main__":
    sys.exit(main())
