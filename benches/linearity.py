#!/usr/bin/env python3
"""Linearity bench: full-rate ramp on the whole circuit after calibration."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
import ts_measure  # noqa: E402

UPDATE_NS = 5.0
FIRST_DATA_NS = 502.5
EDGE_NS = 0.1
LSB_Q = "v(xh.xdut.xcore.bq0)"
LSB_QB = "v(xh.xdut.xcore.bqb0)"
HD_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def ramp_codes():
    # Code 1 is held through calibration, so the step into code 0 already gives
    # the LSB driver a crossing to open the first window, and code 254 after the
    # ramp closes the last one without a full-scale step at its end.
    return [1] + list(range(256)) + [254]


def data_sources(codes, first_ns):
    sources = []
    for bit in range(8):
        points = [f"0 {'{vdd}' if (codes[0] >> bit) & 1 else '0'}"]
        level = (codes[0] >> bit) & 1
        for index, code in enumerate(codes[1:]):
            value = (code >> bit) & 1
            if value != level:
                time = first_ns + index * UPDATE_NS
                low, high = ("0", "{vdd}") if value else ("{vdd}", "0")
                points.append(f"{time - EDGE_NS / 2:.2f}n {low} {time + EDGE_NS / 2:.2f}n {high}")
                level = value
        lines = [f"Vd{bit} nd{bit} 0 PWL({points[0]}"]
        lines += [f"+ {point}" for point in points[1:]]
        lines[-1] += ")"
        sources.append("\n".join(lines))
    return "\n".join(sources)


def deck(range_ma, stop_ns):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    includes = "\n".join(f".include {ROOT / name}" for name in (
        "benches/harness.spice", "spice/ts_unary_array.spice", "spice/ts_core.spice",
        "spice/tinfoil_steer.spice", "build/logic/ts_cal_logic.spice"))
    return f"""* linearity ramp, {range_ma} mA range
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {pdk}/{HD_SPICE}
{includes}

Xh nd0 nd1 nd2 nd3 nd4 nd5 nd6 nd7 outp outn cal_done class0 class1 class_flag vdda vddd ts_harness
+ vdd={{vdd}} range_ma={range_ma}

{data_sources(ramp_codes(), FIRST_DATA_NS)}

.save v(outp) v(outn) {LSB_Q} {LSB_QB} v(cal_done) v(xh.half)
.control
set num_threads=1
option method=gear klu {os.environ.get("TS_LINEARITY_OPTIONS", "")}
tran 100p {stop_ns}n {FIRST_DATA_NS - 10}n 500p uic
meas tran cal_done_v find v(cal_done) at={FIRST_DATA_NS}n
meas tran half_v find v(xh.half) at={FIRST_DATA_NS}n
let calibrated = cal_done_v gt half_v
print calibrated
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(outp) v(outn) {LSB_Q} {LSB_QB}
.endc
.end
"""


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    range_ma = float(os.environ.get("SIGNOFF_RANGE_MA", "2"))
    codes = ramp_codes()
    stop_ns = FIRST_DATA_NS + len(codes) * UPDATE_NS
    (run / "run.sp").write_text(deck(int(range_ma), stop_ns))
    wave = run / "wave.txt"
    if wave.exists():
        wave.unlink()

    with open(run / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    text = (run / "run.log").read_text(errors="replace")
    if result.returncode != 0 or "Error" in text or not wave.exists():
        print(f"linearity: ngspice failed, see {run / 'run.log'}", file=sys.stderr)
        return 1
    done = re.search(r"^calibrated\s*=\s*(\S+)", text, re.MULTILINE)
    if not done or float(done.group(1)) != 1.0:
        print("linearity: calibration did not finish before the ramp", file=sys.stderr)
        return 1

    # the first window opens at the LSB edge of the first clock edge after the data
    start_ns = FIRST_DATA_NS + 1.0
    return ts_measure.main(["linearity", "--wave", str(wave), "--q", LSB_Q, "--qb", LSB_QB,
                            "--start-ns", f"{start_ns}", "--csv", str(run / "codes.csv")])


if __name__ == "__main__":
    sys.exit(main())
