"""Block runs at one corner, the parameter file of model/ts_dac_model.sv, and model runs in Icarus."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import ts_measure

ROOT = Path(__file__).resolve().parent.parent
HD_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LEVELS = ("spice/ts_unary_array.spice", "spice/ts_core.spice")
MODEL_SOURCES = ("model/tb_ts_model.sv", "model/tinfoil_steer_model.sv", "model/ts_dac_model.sv",
                 "rtl/ts_cal_logic.sv")
TABLE_SOURCES = ("model/tb_ts_step_table.sv", "rtl/ts_cal_logic.sv")

UPDATE_S = 5e-9
R_LOAD = 50.0
C_LOAD = 2e-12
BINARY = 5
UNARY = 7
CELLS = BINARY + UNARY
CLASSES = ("slow", "typical", "fast")
# detector outputs c[1:0] of each class, as ts_cal_logic decodes them
CLASS_PATTERN = {"slow": (0, 0), "typical": (1, 0), "fast": (1, 1)}

# output voltages of the DC runs, the middle and the top of the 2 mA range's swing
V_LOW = 0.05
V_HIGH = 0.10

# Codes of the transient block run. Each code is held for three updates. A move's charge lands
# in the window that it opens, in the one after it while the cell's nodes recover, and, where the
# switch pairs start to move before the LSB driver's outputs cross, in the window before, which is
# the end of the previous hold.
LEAD = [0, 0, 0]
HOLD = 3


def transient_codes():
    """Codes and moves (update, cells, on) of the transient block run."""
    codes = list(LEAD)
    moves = []
    for bit in range(BINARY):
        for code, on in ((1 << bit, True), (0, False)):
            moves.append((len(codes), [bit], on))
            codes += [code] * HOLD

    # On a ramp a unary cell turns on only in a major carry, with every binary cell turning off,
    # and the carry's timing differs from that of the cells alone (doc/notes/model-carry-timing.md),
    # so each unary turn-on is measured as the carry into it, from code 32k + 31.
    for cell in range(UNARY):
        moves.append((len(codes), list(range(BINARY)), True))
        codes += [32 * cell + 31] * HOLD
        moves.append((len(codes), [BINARY + cell], True))
        codes += [32 * (cell + 1)] * HOLD
    for cell in reversed(range(UNARY)):
        moves.append((len(codes), [BINARY + cell], False))
        codes += [32 * cell] * HOLD

    # one more update of code 0, in which the last move's tail beyond its stored windows is checked
    codes.append(0)
    return codes, moves


# Calibration block run: unary cell 0 turns on twice from code 0, the second time with its pulse,
# and the difference of the two gives the pulse's charge in the window before, its own and the next.
PULSE_DATA = [0] * 6 + [1, 1, 0, 0, 0, 1, 1, 0, 0]
PULSE_LEVELS = [0] * 11 + [1, 0, 0, 0]
PULSE_REFERENCE = 6
PULSE_UPDATE = 11

# A block run must start settled, and a move's tail beyond its stored windows must end, to within
# this much charge (in LSB updates).
SETTLED_LSB = 0.01


class BlockError(Exception):
    pass


# Simulation

def _includes(netlist):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    listed = subcircuits(netlist)
    levels = [ROOT / name for name in LEVELS if Path(name).stem not in listed]
    lines = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}", f".include {pdk}/{HD_SPICE}"]
    return "\n".join(lines + [f".include {path}" for path in levels])


def subcircuits(path):
    """Ports of each subcircuit that a netlist defines."""
    text = re.sub(r"\n\+", " ", Path(path).read_text(errors="replace"))
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            found[fields[1]] = fields[2:]
    return found


def _run(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|error:|Timestep too small|no such vector", text,
                                           re.IGNORECASE | re.MULTILINE):
        raise BlockError(f"ngspice failed in {folder / name}.sp, see {name}.log")
    return text


def _printed(text, names):
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.MULTILINE))
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"the block run printed no {', '.join(missing[:4])}")
    values = {name: float(found[name]) for name in names}
    if not all(np.isfinite(list(values.values()))):
        raise BlockError("a block run figure is not finite")
    return values


def _supplies(vdd):
    return f"""Vsa nsa 0 {vdd}
Rsa nsa vdda 0.5
Csa vdda 0 200p
Vsd nsd 0 {vdd}
Rsd nsd vddd 0.5
Csd vddd 0 200p"""


def _bias(range2):
    level = "{vdd}" if range2 else "0"
    return f"""Iref iref 0 50u
Rref iref 0 1meg
Cref iref 0 1p
Vrng nrng 0 {level}
Rrng nrng range2 1k
Xbias vdda 0 iref range2 vbp vcp ts_bias"""


def _head(title, vdd, range2, setting, clock=True):
    """Title, netlists, supplies, bias and step selects of a block run, and its clock."""
    lines = [f"* block run: {title}", _includes(os.environ["SIGNOFF_NETLIST"]), f".param vdd={vdd}", "",
             _supplies(vdd), _bias(range2), _setting_sources(setting)]
    if clock:
        lines += ["Vclk nclk 0 PULSE(0 {vdd} 0 100p 100p 2.4n 5n)", "Rclk nclk clk 50"]
    return "\n".join(lines)


def _setting_sources(setting):
    dirp, dirn, step = (setting >> 4) & 1, (setting >> 3) & 1, setting & 7
    bits = {"dirp": dirp, "dirn": dirn, **{f"step{k}": (step >> k) & 1 for k in range(3)}}
    return "\n".join(f"V{name} {name} 0 {'{vdd}' if level else 0}" for name, level in bits.items())


# Calibration step table of the logic

def step_table(folder, range2):
    """{dirp, dirn, step} of each class in the range, from the RTL in Icarus."""
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "step_table.vvp"
    compile_ = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *[str(ROOT / s) for s in TABLE_SOURCES]],
                              capture_output=True, text=True)
    if compile_.returncode != 0:
        raise BlockError(f"iverilog failed on the step table bench: {compile_.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+range2={int(range2)}"], capture_output=True, text=True)
    table = dict(re.findall(r"^setting (\w+) = (\d+)$", run.stdout, re.MULTILINE))
    if run.returncode != 0 or sorted(table) != sorted(CLASSES):
        raise BlockError(f"the step table bench gave no setting for every class: {run.stdout.strip()}")
    return {name: int(table[name]) for name in CLASSES}


# Detector

def detector_deck(vdd):
    return f"""* block run: detector and reference start-up
{_includes(os.environ['SIGNOFF_NETLIST'])}
.param vdd={vdd}

Vsa nsa 0 PWL(0 0 10n {{vdd}})
Rsa nsa vdda 0.5
Csa vdda 0 200p
Xref vdda 0 irefa irefb vref ref_ok ts_pnp_ref
Xsense vdda 0 vref isensea isenseb ts_pmos_sensor
Xcompa vdda 0 isensea irefa c0 ts_rgc_comparator
Xcompb vdda 0 isenseb irefb c1 ts_rgc_comparator
Xloada c0 0 0 vdda vdda c0_load sky130_fd_sc_hd__inv_1
Xloadb c1 0 0 vdda vdda c1_load sky130_fd_sc_hd__inv_1
Xloadr ref_ok 0 0 vdda vdda ref_ok_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option method=gear
tran 1n 600n 0 2n uic
meas tran c0_level find v(c0) at=600n
meas tran c1_level find v(c1) at=600n
meas tran ref_ok_s when v(ref_ok)={vdd / 2} rise=1
let ref_ok_ns = ref_ok_s * 1e9
print c0_level c1_level ref_ok_ns
.endc
.end
"""


def run_detector(folder, vdd):
    text = _run(folder, "detector", detector_deck(vdd))
    values = _printed(text, ["c0_level", "c1_level", "ref_ok_ns"])
    c = tuple(int(values[name] > vdd / 2) for name in ("c0_level", "c1_level"))
    return c, values["ref_ok_ns"]


# Static currents

def static_deck(vdd, range2, setting):
    cells = []
    gates = []
    for bit in range(BINARY):
        cells.append(f"Xbin{bit} vdda vbp vcp swp{bit} swn{bit} outp outn ts_cell_binary units={1 << bit}")
    unary_pins = " ".join(f"swp{BINARY + k} swn{BINARY + k}" for k in range(UNARY))
    cal_pins = " ".join(f"cal{k} calb{k}" for k in range(UNARY))
    cells.append(f"Xarray vdda 0 vbp vcp {unary_pins} {cal_pins} step0 step1 step2 dirp dirn outp outn ts_unary_array")
    for index in range(CELLS):
        gates.append(f"Vswp{index} swp{index} 0 {{vdd}}")
        gates.append(f"Vswn{index} swn{index} 0 0")
    for k in range(UNARY):
        gates.append(f"Vcal{k} cal{k} 0 0")
        gates.append(f"Vcalb{k} calb{k} 0 {{vdd}}")

    # Each cell in turn is steered to outp, which is held at V_LOW and V_HIGH, with every other
    # cell steered to outn. Its current is outp's current less that with no cell steered there.
    control = ["op", "let bias_vbp = v(vbp)", "let bias_vcp = v(vcp)",
               "echo bias_vbp = $&bias_vbp", "echo bias_vcp = $&bias_vcp"]
    for label, index in [("none", None)] + [(str(i), i) for i in range(CELLS)]:
        if index is not None:
            control += [f"alter vswp{index} dc = 0", f"alter vswn{index} dc = {vdd}"]
        for level, volts in (("low", V_LOW), ("high", V_HIGH)):
            control += [f"alter vop dc = {volts}", "op", f"let i_{level}_{label} = i(vop)",
                        f"echo i_{level}_{label} = $&i_{level}_{label}"]
        if index is not None:
            control += [f"alter vswp{index} dc = {vdd}", f"alter vswn{index} dc = 0"]
    names = ["bias_vbp", "bias_vcp"] + [f"i_{level}_{label}" for label in ["none"] + [str(i) for i in range(CELLS)] for level in ("low", "high")]
    return f"""{_head("static cell currents and output conductance", vdd, range2, setting, clock=False)}

{chr(10).join(cells)}
{chr(10).join(gates)}
Vop outp 0 {V_LOW}
Von outn 0 {V_LOW}

.control
set num_threads=1
{chr(10).join(control)}
.endc
.end
""", names


def run_static(folder, vdd, range2, setting):
    deck, names = static_deck(vdd, range2, setting)
    values = _printed(_run(folder, "static", deck), names)
    current = np.empty(CELLS)
    conductance = np.empty(CELLS)
    for index in range(CELLS):
        low = values[f"i_low_{index}"] - values["i_low_none"]
        high = values[f"i_high_{index}"] - values["i_high_none"]
        conductance[index] = (low - high) / (V_HIGH - V_LOW)
        # current into an output at 0 V, for the model's I - G v
        current[index] = low + conductance[index] * V_LOW
    if np.any(current <= 0):
        raise BlockError("a cell steers no current into outp in the static run")
    return current, conductance, (values["bias_vbp"], values["bias_vcp"])


# Switching charge

def _pwl(levels, name, node):
    """Source changing on the falling edge before the update that each level is latched in."""
    points = [f"0 {'{vdd}' if levels[0] else 0}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            time = (index - 1) * 5 + 2.5
            low, high = ("0", "{vdd}") if levels[index] else ("{vdd}", "0")
            points.append(f"{time - 0.05:.2f}n {low} {time + 0.05:.2f}n {high}")
    lines = [f"V{name} n{node} 0 PWL({points[0]}"] + [f"+ {point}" for point in points[1:]]
    lines[-1] += ")"
    return "\n".join(lines) + f"\nR{name} n{node} {node} 50"


def _loads():
    return """Rlp outp 0 50
Clp outp 0 2p
Rln outn 0 50
Cln outn 0 2p"""


def _tran(name, stop_ns, columns):
    return f""".save {columns}
.control
set num_threads=1
option method=gear klu
tran 100p {stop_ns}n 0 500p
* 17 significant digits: with the default 11, a breakpoint and the tiny step
* after it can print as one time, which the post-processing refuses.
set numdgt=16
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {columns}
.endc
.end
"""


def _nodesets(code):
    """Driver outputs at the first code, which the operating point cannot settle on its own."""
    state = _cells_on(code)
    pairs = [(f"xcore.bq{b}", f"xcore.bqb{b}", state[b]) for b in range(BINARY)]
    pairs += [(f"xcore.tnow{k}", f"xcore.uqb{k}", state[BINARY + k]) for k in range(UNARY)]
    pairs += [(f"xcore.cal{k}", f"xcore.calb{k}", False) for k in range(UNARY)]
    values = []
    for q, qb, high in pairs:
        values += [f"v({q})={'{vdd}' if high else 0}", f"v({qb})={0 if high else '{vdd}'}"]
    lines = [".ic " + " ".join(values[k:k + 6]) for k in range(0, len(values), 6)]
    return "* the operating point would otherwise leave a slave latch between states, with both switches off\n" \
        + "\n".join(lines)


def _bias_nodeset(bias):
    # In the 1 mA range the transient's operating point can settle on a gate line near the 2 mA
    # level, which then takes over 100 ns to recover, so it starts from the static run's levels.
    return f".nodeset v(vbp)={bias[0]:.6g} v(vcp)={bias[1]:.6g}"


def core_deck(vdd, range2, setting, codes, bias):
    """ts_core with its own bias, driven by a code list from the falling edges, into the loads."""
    sources = [_pwl([(code >> bit) & 1 for code in codes], f"d{bit}", f"d{bit}") for bit in range(8)]
    drivers = " ".join(f"v(xcore.bq{b}) v(xcore.bqb{b})" for b in range(BINARY))
    drivers += " " + " ".join(f"v(xcore.tnow{k}) v(xcore.uqb{k})" for k in range(UNARY))
    pulses = " ".join("0" for _ in range(UNARY))
    tnext = " ".join(f"tnext{k}" for k in range(UNARY))
    tnown = " ".join(f"tnown{k}" for k in range(UNARY))
    return f"""{_head("switching charge of every cell", vdd, range2, setting)}
{chr(10).join(sources)}

Xcore vdda 0 vddd 0 clk d0 d1 d2 d3 d4 d5 d6 d7 {pulses} step0 step1 step2 dirp dirn vbp vcp
+ outp outn {tnext} {tnown} ts_core
{_loads()}
{_nodesets(codes[0])}
{_bias_nodeset(bias)}

{_tran("core", (len(codes) + 1) * 5, "v(outp) v(outn) v(clk) " + drivers)}"""


def pulse_deck(vdd, range2, setting, name, bias):
    """Unary cell 0 with its data and pulse drivers, the other cells held, into the loads."""
    # cell 0 on its drivers, the others steered to outn with their pulses off
    swp = " ".join(["uqb q"] + ["vdda 0"] * (UNARY - 1))
    cal = " ".join(["cal calb"] + ["0 vdda"] * (UNARY - 1))
    binary = "\n".join(f"Xbin{bit} vdda vbp vcp vdda 0 outp outn ts_cell_binary units={1 << bit}"
                       for bit in range(BINARY))
    return f"""{_head("charge of the calibration pulse", vdd, range2, setting)}
Xckin clk 0 0 vddd vddd ckb sky130_fd_sc_hd__clkbuf_2
Xckdrv ckb 0 0 vddd vddd ckd sky130_fd_sc_hd__clkbuf_8
Cwck ckd 0 15f
{_pwl(PULSE_DATA, "d", "d")}
{_pwl(PULSE_LEVELS, "p", "pulse")}

Xdrv vddd 0 ckd d q uqb ts_latch_driver
Xload q 0 0 vddd vddd qn sky130_fd_sc_hd__inv_1
Xdrvc vddd 0 ckd pulse cal calb ts_latch_driver
Xarray vdda 0 vbp vcp {swp} {cal} step0 step1 step2 dirp dirn outp outn ts_unary_array
{binary}
{_loads()}
* the operating point would otherwise leave a slave latch between states, with both switches off
.ic v(q)=0 v(uqb)={{vdd}} v(cal)=0 v(calb)={{vdd}}
{_bias_nodeset(bias)}

{_tran(name, (len(PULSE_DATA) + 1) * 5, "v(outp) v(outn)")}"""


def run_pulse(folder, vdd, range2, setting, origin, current, bias):
    """Charge into each load that the pulse adds, in the windows before, of and after it."""
    name = f"pulse_{setting}"
    _run(folder, name, pulse_deck(vdd, range2, setting, name, bias))
    wave = ts_measure.read_wave(folder / f"{name}.txt")
    # the update two before each turn-on holds code 0 and no move in both
    held = [ts_measure.window_means(wave["time"], wave["v(outp)"] - wave["v(outn)"], start, start + UPDATE_S)[0]
            for start in origin + np.array([PULSE_REFERENCE - 2, PULSE_UPDATE - 2]) * UPDATE_S]
    lsb = current[0] * R_LOAD * 2
    if abs(held[1] - held[0]) > SETTLED_LSB * lsb:
        raise BlockError(f"the pulse block run moves by {abs(held[1] - held[0]) / lsb:.3f} LSB between two "
                         "updates of code 0")
    added = []
    for side in ("v(outp)", "v(outn)"):
        means = []
        for update in (PULSE_REFERENCE, PULSE_UPDATE):
            starts = origin + (update + np.arange(-1, 2)) * UPDATE_S
            means.append(ts_measure.window_means(wave["time"], wave[side], starts, starts + UPDATE_S))
        added.append((means[1] - means[0]) * UPDATE_S / R_LOAD)
    # p0 n0 p1 n1 p2 n2
    return tuple(float(value) for pair in zip(*added) for value in pair)


def _cells_on(code):
    state = np.zeros(CELLS, dtype=bool)
    for bit in range(BINARY):
        state[bit] = bool((code >> bit) & 1)
    for cell in range(UNARY):
        state[BINARY + cell] = (code >> 5) > cell
    return state


def ideal_means(codes, current, conductance, period=UPDATE_S):
    """Window means of each output for steps at the window starts, as ts_dac_model computes them."""
    means = np.empty((len(codes), 2))
    volts = None
    for update, code in enumerate(codes):
        state = _cells_on(code)
        admittance = np.array([1 / R_LOAD + conductance[steered].sum() for steered in (state, ~state)])
        final = np.array([current[steered].sum() for steered in (state, ~state)]) / admittance
        tau = C_LOAD / admittance
        start = final if volts is None else volts
        means[update] = final + (start - final) * tau / period * (1 - np.exp(-period / tau))
        volts = final + (start - final) * np.exp(-period / tau)
    return means


def window_deviations(wave, codes, current, conductance, origin):
    """Charge into each load, window by window, beyond that of the ideal steps (update x 2 array)."""
    starts = origin + np.arange(len(codes) - 1) * UPDATE_S
    measured = np.column_stack([ts_measure.window_means(wave["time"], wave[column], starts, starts + UPDATE_S)
                                for column in ("v(outp)", "v(outn)")])
    ideal = ideal_means(codes, current, conductance)[:-1]
    return (measured - ideal) * UPDATE_S / R_LOAD


def lsb_origin(wave, moves):
    """Mean delay from the clock edge to the crossing of the LSB driver's outputs."""
    crossings = ts_measure.cross_pair(wave["time"], wave["v(xcore.bq0)"], wave["v(xcore.bqb0)"])
    delays = []
    for update, cells, _ in moves:
        if cells != [0]:
            continue
        found = crossings[np.abs(crossings - update * UPDATE_S) < 0.5 * UPDATE_S]
        if len(found) != 1:
            raise BlockError(f"the LSB driver crosses {len(found)} times near {update * UPDATE_S * 1e9:.1f} ns")
        delays.append(found[0] - update * UPDATE_S)
    if len(delays) != 2:
        raise BlockError("the transient block run holds no LSB turn-on and turn-off")
    return float(np.mean(delays))


def move_charges(deviation, moves, lsb_charge):
    """Charge of each cell's turn-on and turn-off, p0 n0 p1 n1 p2 n2, from the window deviations.

    Every window but the first must be settled before the first move, and the window after the
    last move's three stored windows must hold no more than SETTLED_LSB.
    """
    unsettled = np.abs(deviation[1:len(LEAD) - 1]).max() / lsb_charge
    if unsettled > SETTLED_LSB:
        raise BlockError(f"the transient block run starts {unsettled:.3f} LSB away from its static currents")
    last = moves[-1][0]
    if len(deviation) < last + HOLD:
        raise BlockError(f"the transient block run holds {len(deviation)} windows, not {last + HOLD}")
    tail = np.abs(deviation[last + HOLD - 1]).max() / lsb_charge
    if tail > SETTLED_LSB:
        raise BlockError(f"the last move of the transient block run leaves {tail:.3f} LSB in the update "
                         "after its stored windows")

    on, off = {}, {}
    for update, cells, is_on in moves:
        if len(cells) == 1:
            (on if is_on else off)[cells[0]] = deviation[update - 1:update + 2].ravel()

    # a unary turn-on is what its carry adds to the binary cells' own turn-off
    binary_off = sum(off[bit] for bit in range(BINARY))
    on = {index: charge - binary_off if index >= BINARY else charge for index, charge in on.items()}
    return on, off


def clock_offset(wave, origin, vdd):
    """Delay from the clock's rising mid-swing to the LSB driver's crossing.

    origin counts from the clock source's edges, and a bench that sees only its clock pin needs
    the delay from that pin instead.
    """
    edges = ts_measure.crossings(wave["time"], wave["v(clk)"], vdd / 2, "rise")
    if len(edges) < 2:
        raise BlockError("the transient block run holds no rising clock edges")
    delay = edges - np.floor(edges / UPDATE_S) * UPDATE_S
    if np.ptp(delay) > 0.02 * UPDATE_S or delay.max() > 0.25 * UPDATE_S:
        raise BlockError(f"the clock rises {delay.min() * 1e9:.3f} to {delay.max() * 1e9:.3f} ns after the "
                         "source's edges, not at a fixed delay")
    return origin - float(np.mean(delay))


# Parameter file

@dataclass
class Blocks:
    range2: bool
    detector: tuple
    ref_ok_ns: float
    settings: dict
    current: np.ndarray
    conductance: np.ndarray
    on: dict
    off: dict
    calibration: dict
    origin: float
    clock_offset: float

    def write(self, path):
        lines = ["# ts_dac_model parameters, written by python/ts_model.py from the block runs",
                 f"r_load 0 {R_LOAD}", f"c_load 0 {C_LOAD}", f"t_update 0 {UPDATE_S}",
                 f"ref_ok_ns 0 {self.ref_ok_ns:.6g}", f"detector 0 {self.detector[0]}", f"detector 1 {self.detector[1]}"]
        for index in range(CELLS):
            lines += [f"i_cell {index} {self.current[index]:.9e}", f"g_cell {index} {self.conductance[index]:.9e}"]
            for kind, table in (("on", self.on), ("off", self.off)):
                for name, value in zip(("p0", "n0", "p1", "n1", "p2", "n2"), table[index], strict=True):
                    lines.append(f"q_{kind}_{name} {index} {value:.9e}")
        for k, name in enumerate(CLASSES):
            lines.append(f"cal_setting {k} {self.settings[name]}")
            for part, value in zip(("p0", "n0", "p1", "n1", "p2", "n2"), self.calibration[name]):
                lines.append(f"cal_{part} {k} {value:.9e}")
        Path(path).write_text("\n".join(lines) + "\n")


def run_blocks(folder, vdd, range2):
    """Every block run at the corner of $SIGNOFF_HEADER, and the model's parameters from them."""
    folder = Path(folder)
    settings = step_table(folder, range2)
    detector, ref_ok_ns = run_detector(folder, vdd)
    detected = next((name for name, pattern in CLASS_PATTERN.items() if pattern == detector), "typical")
    current, conductance, bias = run_static(folder, vdd, range2, settings[detected])

    codes, moves = transient_codes()
    _run(folder, "core", core_deck(vdd, range2, settings[detected], codes, bias))
    wave = ts_measure.read_wave(folder / "core.txt")
    origin = lsb_origin(wave, moves)
    offset = clock_offset(wave, origin, vdd)
    deviation = window_deviations(wave, codes, current, conductance, origin)
    on, off = move_charges(deviation, moves, current[0] * UPDATE_S)

    calibration = {name: run_pulse(folder, vdd, range2, settings[name], origin, current, bias) for name in CLASSES}
    return Blocks(bool(range2), detector, ref_ok_ns, settings, current, conductance, on, off, calibration, origin,
                  offset)


# Model runs

def run_model(folder, params, codes, range2, name="model"):
    """Update means of tinfoil_steer_model on a code list, from the first code after calibration."""
    folder = Path(folder)
    code_file = folder / f"{name}_codes.txt"
    means = folder / f"{name}_means.txt"
    code_file.write_text("\n".join(str(code) for code in codes) + "\n")
    if means.exists():
        means.unlink()
    binary = folder / f"{name}.vvp"
    compile_ = subprocess.run(["iverilog", "-g2012", "-o", str(binary), f"-Ptb_ts_model.PARAMS=\"{params}\"",
                               *[str(ROOT / s) for s in MODEL_SOURCES]], capture_output=True, text=True)
    if compile_.returncode != 0:
        raise BlockError(f"iverilog failed on the model: {compile_.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+codes={code_file}", f"+means={means}",
                          f"+range2={int(range2)}"], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr or not means.exists():
        raise BlockError(f"the model run failed, see {folder / name}.log")
    table = np.genfromtxt(means, names=True)
    if table.size != len(codes) or not np.array_equal(table["code"].astype(int), codes):
        raise BlockError(f"the model wrote {table.size} updates for {len(codes)} codes")
    return table


def ramp_values(table, codes):
    """Differential mean of each code 0 .. 255 in a model run of the linearity ramp."""
    first = codes.index(0)
    if list(codes[first:first + ts_measure.CODES]) != list(range(ts_measure.CODES)):
        raise BlockError("the code list holds no ramp from 0 to 255")
    values = table["outp"] - table["outn"]
    return values[first:first + ts_measure.CODES]


def tone_codes(updates, cycles):
    """Full-scale coherent sine, offset binary."""
    phase = 2 * np.pi * cycles * np.arange(updates) / updates
    return [int(code) for code in np.clip(np.round(127.5 + 127.5 * np.sin(phase)), 0, ts_measure.FULL_CODE)]
