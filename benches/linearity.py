#!/usr/bin/env python3
"""Linearity bench: full-rate ramp on the whole circuit after calibration."""

import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
import ts_measure  # noqa: E402
import ts_model  # noqa: E402
from calibration_effect import TableError, read_dnl  # noqa: E402

UPDATE_NS = 5.0
# The first code comes 57 ns after the latest cal_done of the corners (420.4 ns at ss_hot, 395.4
# at tt, at most 400.4 over the mismatch samples). Switching in the calibration step sources at
# cal_done kicks vbp: the output moves most at the ends of the code range and settles with a time
# constant of about 10 ns over the 57 ns before code 0. A later calibration fails the run.
FIRST_DATA_NS = 477.5
EDGE_NS = 0.1
LSB_Q = "v(xh.xdut.xcore.bq0)"
LSB_QB = "v(xh.xdut.xcore.bqb0)"
CLOCK = "v(xh.clk)"
HD_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LEVELS = ("spice/ts_unary_array.spice", "spice/ts_core.spice", "spice/tinfoil_steer.spice")

# The calibration logic runs as its gates in Icarus behind an hd inverter on every port (make
# logic-cosim), so a ramp keeps only those inverters of it on transistors. The step and fullscale
# decks do the same, and the function, power and slowramp decks keep the logic on transistors.
LOGIC = ROOT / "build/logic/ts_cal_logic.spice"
LOGIC_COSIM = ROOT / "build/logic/ts_cal_logic_cosim.spice"
LOGIC_VVP = LOGIC_COSIM.with_suffix(".vvp")
LOCAL_COSIM = "ts_cal_logic_cosim.spice"


def local_cosim(run):
    """The cosimulation netlist and its vvp copied beside the deck, named by a relative path.

    ngspice lowers the case of the path in sim_args, so a tree under a folder with capitals
    would leave the logic without its vvp.
    """
    shutil.copyfile(LOGIC_VVP, run / LOGIC_VVP.name)
    text = LOGIC_COSIM.read_text()
    text = text.replace(f'sim_args=["{LOGIC_VVP}"]', f'sim_args=["./{LOGIC_VVP.name}"]')
    (run / LOCAL_COSIM).write_text(text)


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


def deck(range_ma, stop_ns, codes=None, title="linearity ramp"):
    """The whole circuit in the harness, holding codes[0] through calibration and then the rest."""
    codes = ramp_codes() if codes is None else codes
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    # A drawn block comes in $SIGNOFF_NETLIST, so its hand-written level is left out.
    listed = ts_model.subcircuits(os.environ["SIGNOFF_NETLIST"])
    levels = [ROOT / name for name in LEVELS if Path(name).stem not in listed]
    includes = "\n".join(f".include {path}" for path in [ROOT / "benches/harness.spice", *levels])
    return f"""* {title}, {range_ma} mA range
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {pdk}/{HD_SPICE}
{includes}
.include {LOCAL_COSIM}

Xh nd0 nd1 nd2 nd3 nd4 nd5 nd6 nd7 outp outn cal_done class0 class1 class_flag vdda vddd ts_harness
+ vdd={{vdd}} range_ma={range_ma}

{data_sources(codes, FIRST_DATA_NS)}

* expected class of the corner, as a node for the measurements
Vclass nclass 0 {{process_class}}
Rclass nclass 0 1k

.save v(outp) v(outn) {LSB_Q} {LSB_QB} {CLOCK} v(cal_done) v(class0) v(class1) v(nclass) v(xh.half)
.control
set num_threads=1
* ngspice drops trtol from 7 to 1 for the whole circuit once it holds an XSPICE device.
* We keep 7, so that the analog side runs the time step of the transistor-logic decks.
set xtrtol=7
option method=gear klu {os.environ.get("TS_LINEARITY_OPTIONS", "")}
tran 100p {stop_ns}n 0 500p uic
* The cosimulated logic's outputs are unknown until reset, so cal_done is read after its release.
meas tran cal_done_s when v(cal_done)=v(xh.half) rise=1 td=40n
meas tran cal_done_v find v(cal_done) at={FIRST_DATA_NS}n
meas tran half_v find v(xh.half) at={FIRST_DATA_NS}n
meas tran class0_v find v(class0) at={FIRST_DATA_NS}n
meas tran class1_v find v(class1) at={FIRST_DATA_NS}n
meas tran expected find v(nclass) at={FIRST_DATA_NS}n
let calibrated = cal_done_v gt half_v
let class_error = (class1_v gt half_v) - (class0_v lt half_v) - expected
let cal_done_ns = cal_done_s * 1e9
print calibrated
print class_error cal_done_ns
* 17 significant digits: with the default 11, a breakpoint and the tiny step
* after it can print as one time, which the post-processing refuses.
set numdgt=16
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(outp) v(outn) {LSB_Q} {LSB_QB} {CLOCK}
.endc
.end
"""


def logic_ready(bench):
    """Whether the cosimulated logic is built in this tree from the present logic netlist."""
    built = all(path.exists() for path in (LOGIC, LOGIC_COSIM, LOGIC_VVP))
    pins = ts_model.subcircuits(LOGIC_COSIM).get("ts_cal_logic") if built else None
    if (pins is None or pins != ts_model.subcircuits(LOGIC).get("ts_cal_logic")
            or f'sim_args=["{LOGIC_VVP}"]' not in LOGIC_COSIM.read_text()):
        print(f"{bench}: {LOGIC_COSIM.name} is missing, out of date or built elsewhere, run make logic",
              file=sys.stderr)
        return False
    return True


def simulate(run, deck_text, bench):
    """Run the deck in the run folder and print cal_done_ns and class_error, or return False."""
    local_cosim(run)
    (run / "run.sp").write_text(deck_text)
    wave = run / "wave.txt"
    if wave.exists():
        wave.unlink()

    with open(run / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    text = (run / "run.log").read_text(errors="replace")
    printed = dict(re.findall(r"^(calibrated|class_error|cal_done_ns)\s*=\s*(\S+)", text, re.MULTILINE))
    calibrated = float(printed.get("calibrated", "nan"))
    if calibrated == 0:
        print(f"{bench}: calibration did not finish before the first code", file=sys.stderr)
        return False
    if (result.returncode != 0 or "Error" in text or ts_measure.COSIM_FAULTS.search(text) or not wave.exists()
            or calibrated != 1 or len(printed) != 3):
        print(f"{bench}: ngspice failed, see {run / 'run.log'}", file=sys.stderr)
        return False
    print(f"cal_done_ns = {printed['cal_done_ns']}")
    print(f"class_error = {printed['class_error']}")
    return True


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    if not logic_ready("linearity"):
        return 1
    range_ma = float(os.environ.get("SIGNOFF_RANGE_MA", "2"))
    codes = ramp_codes()
    stop_ns = FIRST_DATA_NS + len(codes) * UPDATE_NS
    if not simulate(run, deck(int(range_ma), stop_ns), "linearity"):
        return 1
    wave = run / "wave.txt"

    # the first window opens at the LSB edge of the first clock edge after the data
    start_ns = FIRST_DATA_NS + 1.0
    status = ts_measure.main(["linearity", "--wave", str(wave), "--q", LSB_Q, "--qb", LSB_QB, "--clk", CLOCK,
                              "--start-ns", f"{start_ns}", "--csv", str(run / "codes.csv")])
    if status != 0 or os.environ.get("SIGNOFF_SEED"):
        return status
    return agreement(run, codes, range_ma)


def agreement(run, codes, range_ma):
    """The model on the same ramp, from block runs at this corner, against the transistors' DNL."""
    folder = run / "blocks"
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        blocks = ts_model.run_blocks(folder, vdd, range_ma > 1.5)
        blocks.write(folder / "model.params")
        table = ts_model.run_model(folder, folder / "model.params", codes, range_ma > 1.5)
        values = ts_model.ramp_values(table, codes)
        model = ts_measure.dnl_inl(values)
        transistors = read_dnl(run / "codes.csv")
    except (ts_model.BlockError, ts_measure.MeasureError, TableError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    code, worst = ts_measure.worst_abs(model[1] - transistors)
    with open(run / "model_codes.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("code", "value_v", "dnl_lsb", "inl_lsb"))
        for row in zip(range(ts_measure.CODES), values, model[1], model[2]):
            writer.writerow([row[0]] + [f"{value:.9g}" for value in row[1:]])
    print(f"model_dnl_lsb = {ts_measure.worst_abs(model[1])[1]:.6g}")
    print(f"model_dnl_error_lsb = {worst:.6g}")
    print(f"model_dnl_error_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
