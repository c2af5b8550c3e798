#!/usr/bin/env python3
"""Capacitance that the macro's own routes add to its nets, from its extraction and its leaves'.

A route's figure is the capacitance on a macro net in the extracted macro, less that of the
leaf ports it joins in the leaves' own extractions, which the leaves' netlists already hold.
The same difference between two nets is the coupling that the routes add between them.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

STATIC = {"vdda", "vssa", "0", "vcm", "vdump", "vtp", "vtn", "vexc"}
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    text = text.lower()
    if text[-1] in SCALES:
        return float(text[:-1]) * SCALES[text[-1]]
    return float(text)


def read_netlist(path):
    """Ports of the subcircuit and the capacitance between each pair of nets."""
    ports, pairs = None, defaultdict(float)
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            if ports is not None:
                raise ValueError(f"{path}:{number}: a second subcircuit")
            ports = fields[2:]
        elif fields[0][0] in "cC" and not fields[0].startswith("*"):
            if len(fields) < 4:
                raise ValueError(f"{path}:{number}: unreadable capacitor: {line}")
            a, b = fields[1], fields[2]
            try:
                value = farads(fields[3])
            except ValueError:
                raise ValueError(f"{path}:{number}: unreadable capacitor: {line}") from None
            if a != b:
                pairs[frozenset((a, b))] += value
    if ports is None:
        raise ValueError(f"{path}: no .subckt line")
    return ports, pairs


def read_instances(path, cells):
    """Each instance of a listed cell in the macro's schematic, with the macro net on each port."""
    instances = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX" and fields[-1] in cells:
            instances.append((fields[0].lower(), fields[-1], fields[1:-1]))
    if not instances:
        raise ValueError(f"{path}: no instance of {', '.join(sorted(cells))}")
    return instances


def totals(pairs):
    total = defaultdict(float)
    for pair, value in pairs.items():
        for net in pair:
            total[net] += value
    return total


def route_loads(macro, leaves, instances):
    """Added capacitance of each macro net, and the added coupling between every two nets.

    leaves maps a cell to (ports, pairs) of its own extraction; a leaf's inner net n is
    named instance_n in the flat macro."""
    added = totals(macro[1])
    coupling = defaultdict(float, macro[1])
    for instance, cell, nets in instances:
        ports, pairs = leaves[cell]
        if len(ports) != len(nets):
            raise ValueError(f"{instance}: {len(nets)} nets for the {len(ports)} ports of {cell}")
        rename = dict(zip(ports, nets))
        for net, value in totals(pairs).items():
            name = rename.get(net, f"{instance}_{net}")
            added[name] -= value
        for pair, value in pairs.items():
            a, b = (rename.get(n, f"{instance}_{n}") for n in pair)
            if a != b:
                coupling[frozenset((a, b))] -= value
    return added, coupling


def worst_coupling(coupling, net, static=STATIC):
    """The largest added coupling from net to any net that is not a supply or a static reference."""
    best = (None, 0.0)
    for pair, value in coupling.items():
        if net in pair and len(pair) == 2:
            other = next(n for n in pair if n != net)
            if other not in static and value > best[1]:
                best = (other, value)
    return best


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("macro")
    parser.add_argument("schematic")
    parser.add_argument("leaves", nargs="+", help="CELL=extracted netlist")
    parser.add_argument("--nets", default="sense,out")
    args = parser.parse_args(argv)

    try:
        macro = read_netlist(args.macro)
        leaves = {}
        for item in args.leaves:
            cell, _, path = item.partition("=")
            if not path:
                raise ValueError(f"{item}: expected CELL=netlist")
            leaves[cell] = read_netlist(path)
        instances = read_instances(args.schematic, set(leaves))
        added, coupling = route_loads(macro, leaves, instances)
    except (OSError, ValueError) as error:
        sys.exit(f"route_loads: {error}")

    for net in args.nets.split(","):
        if net not in added:
            sys.exit(f"route_loads: no net {net} in {args.macro}")
        other, value = worst_coupling(coupling, net)
        print(f"{net}_route_ff = {added[net] * 1e15:.3f}")
        print(f"{net}_coupling_ff = {value * 1e15:.4f}  # to {other}")


if __name__ == "__main__":
    main()
