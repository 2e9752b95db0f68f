#!/usr/bin/env python3
"""Merge the parallel devices of an extracted netlist, as LVS does, for simulation.

Devices of one model and size between the same nets become one instance with m and mult equal to
their count, so the kit's mismatch model sees the whole area, and devices with every terminal on
one net (the shorted dummies) are dropped. Every other line, the capacitors first of all, is kept.
"""

import argparse
import re
import sys
from collections import OrderedDict

JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
PARAMETER = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale suffix."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * scales.get(match.group(2) or "", 1.0)


def logical_lines(text):
    """Lines with their + continuations joined, each with the number of its first physical line."""
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number_}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
        else:
            lines.append((number_, raw.rstrip()))
    return lines


def parse_device(line_number, text):
    fields = text.split()
    first = next((k for k, field in enumerate(fields) if "=" in field), len(fields))
    name, nets, model, rest = fields[0], fields[1:first - 1], fields[first - 1], fields[first:]
    wanted = (4,) if "fet" in model else (2, 3) if "res_" in model else ()
    if len(nets) not in wanted:
        raise NetlistError(f"line {line_number}: a MOS needs four nets, a resistor two or three, "
                           f"then its model: {text[:60]!r}")
    parameters = OrderedDict()
    for field in rest:
        match = PARAMETER.match(field)
        if not match:
            raise NetlistError(f"line {line_number}: cannot read {field!r}")
        key = match.group(1).lower()
        try:
            parameters[key] = number(match.group(2))
        except ValueError:
            raise NetlistError(f"line {line_number}: {key}={match.group(2)!r} is not a number") from None
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"line {line_number}: device {name} has no w or l")
    count = parameters.pop("m", 1.0)
    if parameters.pop("mult", count) != count or count != int(count) or count < 1:
        raise NetlistError(f"line {line_number}: device {name} has m and mult that differ or are not whole")
    if len(nets) < 4 and any(key in parameters for key in JUNCTION):
        raise NetlistError(f"line {line_number}: device {name} has junctions but no body")
    return name, nets, model, parameters, int(count)


def merge(text):
    """The merged netlist, and the counts of devices read, of instances kept and of dummies dropped."""
    out, groups, order = [], {}, []
    read = dropped = 0
    for line_number, line in logical_lines(text):
        stripped = line.strip()
        if not stripped.lower().startswith("x") or stripped.lower().startswith(("x ", "x\t")):
            out.append(("line", line))
            continue
        name, nets, model, parameters, count = parse_device(line_number, stripped)
        read += count
        if len(set(nets)) == 1:
            dropped += count
            continue
        # A MOS has its drain and source, a resistor its two ends, in either order.
        if nets[-1 if len(nets) == 2 else 2] < nets[0]:
            if len(nets) == 4:
                nets = [nets[2], nets[1], nets[0], nets[3]]
                parameters = OrderedDict((SWAPPED.get(key, key), value) for key, value in parameters.items())
            else:
                nets = [nets[1], nets[0], *nets[2:]]
        size = tuple(sorted((key, value) for key, value in parameters.items() if key not in JUNCTION))
        key = (model, tuple(nets), size)
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "junction": {k: 0.0 for k in JUNCTION}, "parameters": parameters}
            out.append(("device", key))
        group = groups[key]
        group["count"] += count
        for item in JUNCTION:
            group["junction"][item] += count * parameters.get(item, 0.0)

    lines = []
    for kind, item in out:
        if kind == "line":
            lines.append(item)
            continue
        group = groups[item]
        model, nets, size = item
        count = group["count"]
        fields = [group["name"], *nets, model]
        fields += [f"{key}={group['junction'][key] / count:.6g}" for key in JUNCTION if key in group["parameters"]]
        fields += [f"{key}={value:.6g}" for key, value in size]
        # The kit's resistors take no mult, and their mismatch is not drawn per unit.
        fields += [f"m={count}", f"mult={count}"] if len(nets) == 4 else [f"m={count}"]
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n", read, len(groups), dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="netlist written by the extraction")
    parser.add_argument("output", help="merged netlist")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        if ".subckt" not in text.lower():
            raise NetlistError(f"{args.netlist} holds no subcircuit")
        merged, read, kept, dropped = merge(text)
    except OSError as error:
        print(f"merge_parallel: cannot read {args.netlist}: {error.strerror or error}", file=sys.stderr)
        return 2
    except NetlistError as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 2
    header = f"* {args.netlist} with parallel devices merged and shorted dummies dropped by python/merge_parallel.py\n"
    with open(args.output, "w") as handle:
        handle.write(header + merged)
    print(f"devices_read = {read}")
    print(f"instances_kept = {kept}")
    print(f"shorted_dummies = {dropped}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
