#!/usr/bin/env python3
"""Wrap the synthesised logic for ngspice's d_cosim, behind hd inverters at its boundary."""

import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from logic_netlist import CELL_PREFIX, SUPPLY_PINS, port_bits, read_cell_library  # noqa: E402

WRAPPER = "ts_cal_logic_cosim"
VECTOR_BITS = 32

# bridge and cosimulation settings
THRESHOLD = "{vdd/2}"
OUTPUT_EDGE = "100p"
GATE_DELAY = "100p"


def subckt_pins(path, top):
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == top:
                return fields[2:]
    sys.exit(f"{path} holds no subcircuit {top}")


def verilog_name(name):
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name) else f"\\{name} "


def fanout_and_drive(module):
    """Cell input pins on each net, and the drive strength of the cell that drives it."""
    fanout, drive = {}, {}
    for cell in module["cells"].values():
        strength = re.search(r"_(\d+)$", cell["type"])
        for pin, bits in cell["connections"].items():
            for bit in bits:
                if cell["port_directions"][pin] == "input":
                    fanout[bit] = fanout.get(bit, 0) + 1
                else:
                    drive[bit] = int(strength.group(1)) if strength else 1
    return fanout, drive


def inverter(strength, sizes):
    """The largest hd inverter no stronger than strength, and never below inv_1."""
    fitting = [size for size in sizes if size <= max(strength, 1)]
    return f"{CELL_PREFIX}inv_{max(fitting) if fitting else min(sizes)}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json_netlist")
    parser.add_argument("cell_spice")
    parser.add_argument("transistor_spice", help="the logic's hd netlist, whose port order is kept")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="port names in subcircuit order, as for logic_netlist.py")
    parser.add_argument("--vvp", required=True, help="compiled wrapper, which d_cosim loads by its absolute path")
    parser.add_argument("--verilog", required=True)
    parser.add_argument("--spice", required=True)
    args = parser.parse_args()

    with open(args.json_netlist) as handle:
        module = json.load(handle)["modules"][args.top]
    cell_pins, cell_mos = read_cell_library(args.cell_spice)
    sizes = sorted(int(name.rsplit("_", 1)[1]) for name in cell_pins
                   if re.fullmatch(re.escape(CELL_PREFIX) + r"inv_\d+", name))
    if not sizes:
        sys.exit(f"{args.cell_spice} holds no inverter")
    fanout, drive = fanout_and_drive(module)

    # port bits in the order of the transistor netlist
    entries = args.ports.split()
    missing = set(module["ports"]) - {entry.partition("=")[0] for entry in entries}
    if missing:
        sys.exit(f"ports not placed in the subcircuit: {sorted(missing)}")
    names = iter(port_bits(module["ports"], entries))
    inputs, outputs = [], []
    for entry in entries:
        name = entry.partition("=")[0]
        port = module["ports"][name]
        if port.get("upto"):
            sys.exit(f"port {name} is declared with an ascending range")
        for index, bit in enumerate(port["bits"]):
            spice_name, direction, _ = next(names)
            target = verilog_name(name)
            if len(port["bits"]) > 1:
                target += f"[{port.get('offset', 0) + index}]"
            if direction == "input":
                inputs.append((spice_name, target, inverter(fanout.get(bit, 0), sizes)))
            elif direction == "output":
                outputs.append((spice_name, target, inverter(drive.get(bit, 1), sizes)))
            else:
                sys.exit(f"port {name} is bidirectional")

    header = ["vddd", "vssd"] + [name for name, _, _ in port_bits(module["ports"], entries)]
    if header != subckt_pins(args.transistor_spice, args.top):
        sys.exit(f"the port order differs from the subcircuit in {args.transistor_spice}")
    for what, bits in (("inputs", inputs), ("outputs", outputs)):
        if not 0 < len(bits) <= VECTOR_BITS:
            sys.exit(f"{len(bits)} {what} do not fit one d_cosim vector of {VECTOR_BITS} bits")

    # Verilog wrapper
    # d_cosim hands over a vector MSB first, so the first node of each list is the top bit.
    # Every boundary cell inverts, and the wrapper inverts back.
    last_in, last_out = len(inputs) - 1, len(outputs) - 1
    declarations = []
    for name, port in module["ports"].items():
        width = len(port["bits"])
        low = port.get("offset", 0)
        declarations.append(f"    wire {f'[{low + width - 1}:{low}] ' if width > 1 else ''}{verilog_name(name)};")
    connections = [f"        .{verilog_name(name)}({verilog_name(name)})" for name in module["ports"]]
    verilog = ["`timescale 1ns / 1ps", "", f"module {WRAPPER} (",
               f"    input  [{last_in}:0] boundary_in,",
               f"    output [{last_out}:0] boundary_out",
               ");", ""] + declarations + [""]
    verilog += [f"    assign {target} = ~boundary_in[{last_in - k}];" for k, (_, target, _) in enumerate(inputs)]
    verilog += [f"    assign boundary_out[{last_out - k}] = ~{target};" for k, (_, target, _) in enumerate(outputs)]
    verilog += ["", f"    {verilog_name(args.top)} gates (", ",\n".join(connections), "    );", "", "endmodule", ""]
    Path(args.verilog).write_text("\n".join(verilog))

    # SPICE subcircuit
    total = 0

    def cell(name, cell_type, pin_a, pin_y):
        nonlocal total
        nodes = {"A": pin_a, "Y": pin_y, **SUPPLY_PINS}
        total += cell_mos[cell_type]
        return f"X{name} " + " ".join(nodes[pin] for pin in cell_pins[cell_type]) + f" {cell_type}"

    def vector(bits, suffix):
        return "[" + " ".join(f"{name}_{suffix}" for name, _, _ in bits) + "]"

    vvp = Path(args.vvp).resolve()
    body = ["* input boundary"]
    body += [cell(f"in_{name}", kind, name, f"{name}_b") for name, _, kind in inputs]
    body += ["", "* gates in Icarus",
             f"Ain {vector(inputs, 'b')} {vector(inputs, 'd')} logic_in",
             f"Agates {vector(inputs, 'd')} {vector(outputs, 'd')} logic_gates",
             f"Aout {vector(outputs, 'd')} {vector(outputs, 'b')} logic_out",
             "", "* output boundary"]
    body += [cell(f"out_{name}", kind, f"{name}_b", name) for name, _, kind in outputs]
    body += ["",
             "* The cosimulation delay stands for the gates between the boundary cells, since the",
             "* kit's functional models switch in 10 ps.",
             f".model logic_in adc_bridge in_low={THRESHOLD} in_high={THRESHOLD} rise_delay=1p fall_delay=1p",
             f'.model logic_gates d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={GATE_DELAY}',
             f".model logic_out dac_bridge out_low=0 out_high={{vdd}} out_undef={THRESHOLD}"
             f" t_rise={OUTPUT_EDGE} t_fall={OUTPUT_EDGE}"]

    spice = [f"* {args.top} as gates in Icarus through d_cosim, {total} MOS at its boundary",
             f".subckt {args.top} " + " ".join(header)] + body + [f".ends {args.top}", ""]
    Path(args.spice).write_text("\n".join(spice))
    print(f"boundary_mos = {total}")


if __name__ == "__main__":
    main()
