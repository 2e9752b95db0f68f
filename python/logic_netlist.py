#!/usr/bin/env python3
"""Turn a Yosys JSON netlist of sky130_fd_sc_hd cells into a SPICE subcircuit."""

import argparse
import json
import re
import sys

CELL_PREFIX = "sky130_fd_sc_hd__"
SUPPLY_PINS = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vssd", "VNB": "vssd"}


def read_cell_library(path):
    """Port order and MOS count of every subcircuit in the hd SPICE file."""
    pins, mos = {}, {}
    current = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                current = fields[1]
                pins[current] = fields[2:]
                mos[current] = 0
            elif fields[0].lower() == ".ends":
                current = None
            elif current and fields[0][0] in "Xx" and re.search(r"[np]fet", line):
                mos[current] += 1
    return pins, mos


def port_bits(ports, port_list):
    """Yield (spice name, direction, bit) in the requested port order."""
    for entry in port_list:
        name, _, alias = entry.partition("=")
        alias = alias or name
        port = ports[name]
        bits = port["bits"]
        for index, bit in enumerate(bits):
            spice_name = alias if len(bits) == 1 else f"{alias}{index}"
            yield spice_name, port["direction"], bit


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json_netlist")
    parser.add_argument("cell_spice")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True,
                        help="port names in subcircuit order, NAME=ALIAS renames a port")
    args = parser.parse_args()

    with open(args.json_netlist) as handle:
        module = json.load(handle)["modules"][args.top]
    cell_pins, cell_mos = read_cell_library(args.cell_spice)

    port_list = args.ports.split()
    missing = set(module["ports"]) - {entry.partition("=")[0] for entry in port_list}
    if missing:
        sys.exit(f"ports not placed in the subcircuit: {sorted(missing)}")

    # net names
    net_name = {}
    header = ["vddd", "vssd"]
    aliases = []
    for spice_name, direction, bit in port_bits(module["ports"], port_list):
        header.append(spice_name)
        if bit in ("0", "1") or bit in net_name:
            # An output tied to a constant or to another port needs a cell of its own.
            if direction != "output":
                sys.exit(f"input {spice_name} shares a net with another port")
            aliases.append((spice_name, bit))
        else:
            net_name[bit] = spice_name

    def node(bit):
        if bit in ("0", "1"):
            return "vssd" if bit == "0" else "vddd"
        return net_name.setdefault(bit, f"n{bit}")

    lines = [f".subckt {args.top} " + " ".join(header)]
    total = 0
    counts = {}

    def instance(name, cell, connections):
        nonlocal total
        nodes = []
        for pin in cell_pins[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in connections:
                nodes.append(connections[pin])
            else:
                nodes.append(f"{name}_{pin.lower()}")
        lines.append(f"X{name} " + " ".join(nodes) + f" {cell}")
        total += cell_mos[cell]
        counts[cell] = counts.get(cell, 0) + 1

    # cells
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        cell_type = cell["type"].lstrip("\\")
        if not cell_type.startswith(CELL_PREFIX) or cell_type not in cell_pins:
            sys.exit(f"cell {name} of type {cell_type} is not in the hd library")
        connections = {pin: node(bits[0]) for pin, bits in cell["connections"].items()}
        instance(f"c{index}", cell_type, connections)

    # port aliases
    for index, (spice_name, bit) in enumerate(aliases):
        if bit in ("0", "1"):
            pin = "HI" if bit == "1" else "LO"
            instance(f"tie{index}", CELL_PREFIX + "conb_1", {pin: spice_name})
        else:
            instance(f"alias{index}", CELL_PREFIX + "buf_1", {"A": node(bit), "X": spice_name})

    lines.append(f".ends {args.top}")

    with open(args.output, "w") as handle:
        handle.write(f"* {args.top} synthesised to sky130_fd_sc_hd, {total} MOS\n")
        handle.write("\n".join(lines) + "\n")

    for cell in sorted(counts):
        print(f"{cell:32s} {counts[cell]:3d} x {cell_mos[cell]:2d} MOS")
    print(f"mos_count = {total}")


if __name__ == "__main__":
    main()
