import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
XSCHEM_DIR = ROOT / "xschem"
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem/xschemrc"


def symbol_attributes(text):
    block = re.search(r"^K \{(.*?)^V \{", text, re.S | re.M)
    return block.group(1) if block else ""


def symbol_type(path):
    match = re.search(r"(?:^|\s)type=(\w+)", symbol_attributes(path.read_text()))
    return match.group(1) if match else None


def symbol_pins(path):
    """Pin name, direction and box centre, in the order of the B lines on the pin layer."""
    pins = []
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", path.read_text(), re.M):
        x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
        name = re.search(r"(?:^|\s)name=(\S+)", match.group(5)).group(1)
        direction = re.search(r"(?:^|\s)dir=(\w+)", match.group(5))
        pins.append((name, direction.group(1) if direction else "inout", (x1 + x2) / 2, (y1 + y2) / 2))
    return pins


def subckt_ports(path, cell):
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return [field for field in fields[2:] if "=" not in field]
    raise AssertionError(f"no .subckt {cell} in {path}")


def subckt_source(cell):
    # A leaf's ports are those xschem writes, a SPICE level's those of its hand-written deck
    if (XSCHEM_DIR / f"{cell}.sch").exists():
        return ROOT / "build/xschem" / f"{cell}.spice"
    return ROOT / "spice" / f"{cell}.spice"


SUBCIRCUIT_SYMBOLS = sorted(
    path for path in XSCHEM_DIR.glob("*.sym") if symbol_type(path) == "subcircuit"
)


def test_every_cell_has_a_symbol():
    names = {path.stem for path in SUBCIRCUIT_SYMBOLS}
    cells = {path.stem for path in XSCHEM_DIR.glob("*.sch")} | {"tinfoil_steer"}
    assert cells <= names


@pytest.mark.parametrize("symbol", SUBCIRCUIT_SYMBOLS, ids=lambda path: path.stem)
def test_pins_follow_subckt(symbol):
    source = subckt_source(symbol.stem)
    assert source.exists(), f"{source} is missing, run make {source.relative_to(ROOT)}"
    pins = [pin[0] for pin in symbol_pins(symbol)]
    assert pins == subckt_ports(source, symbol.stem)


def label_schematic(symbol):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{symbol.name}}} 0 0 0 0 {{name=x1}}"]

    # One wire out of every pin, and a pin label at its far end. A plain lab_pin drives
    # nothing, so xschem would report every input net as undriven and exit with status 10.
    for index, (name, direction, x, y) in enumerate(symbol_pins(symbol)):
        label = {"in": "ipin", "out": "opin"}.get(direction, "iopin")
        if abs(x) > abs(y):
            end = (x - 40, y) if x < 0 else (x + 40, y)
            placement = "0 0" if x < 0 else "0 1"
        else:
            end = (x, y - 40) if y < 0 else (x, y + 40)
            placement = "1 0" if y < 0 else "3 0"
        lines.append(f"N {x:g} {y:g} {end[0]:g} {end[1]:g} {{lab=n_{name}}}")
        lines.append(f"C {{{label}.sym}} {end[0]:g} {end[1]:g} {placement} {{name=p{index} lab=n_{name}}}")
    return "\n".join(lines) + "\n"


def netlist_lines(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def test_top_symbol_netlists_as_one_instance(tmp_path):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    symbol = XSCHEM_DIR / "tinfoil_steer.sym"
    ports = subckt_ports(ROOT / "spice/tinfoil_steer.spice", "tinfoil_steer")

    schematic = tmp_path / "place_top.sch"
    schematic.write_text(label_schematic(symbol))
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    log_file = tmp_path / "xschem.log"
    result = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
         "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{XSCHEM_DIR}",
         "--log", str(log_file), "-o", str(tmp_path), str(schematic)],
        env={**os.environ, "HOME": str(home)}, capture_output=True, text=True, timeout=60,
    )
    log = result.stdout + result.stderr + (log_file.read_text() if log_file.exists() else "")
    assert result.returncode == 0, log
    assert "Error" not in log, log
    netlist = tmp_path / "place_top.spice"
    assert netlist.exists(), log

    lines = netlist_lines(netlist)
    instances = [fields for fields in lines if fields[0].lower().startswith("x") and "tinfoil_steer" in fields]
    assert len(instances) == 1, netlist.read_text()
    assert instances[0] == ["x1"] + [f"n_{port}" for port in ports] + ["tinfoil_steer"]

    # An empty .subckt from a missing schematic would shadow the real one
    assert not [fields for fields in lines if fields[0].lower() == ".subckt"], netlist.read_text()
