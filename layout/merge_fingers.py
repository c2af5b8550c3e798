#!/usr/bin/env python3
"""Merge the gate fingers of an extracted netlist into multi-finger devices.

Magic writes one transistor for each gate stripe, which more than doubles the device
count of the drawn core and the time of a whole conversion. Fingers that share drain,
gate, source, bulk, model and length are written back as one device with the summed
width and junction areas and nf set to their count, as the schematic draws them. Drain
and source are matched in either order. Every other line is kept as it is.
"""

import sys
from pathlib import Path

TERMINALS = 4
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALES = {"meg": 1e6, "g": 1e9, "t": 1e12, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number, with its scale suffix."""
    lower = text.lower()
    for suffix in ("meg",) + tuple(key for key in SCALES if key != "meg"):
        if lower.endswith(suffix):
            return float(lower[:-len(suffix)]) * SCALES[suffix]
    return float(lower)


def parse_transistor(line):
    """Name, nets, model and parameters of a MOSFET line, or None for another line."""
    fields = line.split()
    if len(fields) < 2 + TERMINALS or not fields[0][:1] in "xX" or "fet" not in fields[1 + TERMINALS]:
        return None
    parameters = {}
    for field in fields[2 + TERMINALS:]:
        key, separator, value = field.partition("=")
        if not separator:
            raise ValueError(f"not a parameter: {field} in {line.strip()}")
        parameters[key.lower()] = value
    missing = [key for key in SUMMED + ("l",) if key not in parameters]
    if missing:
        raise ValueError(f"{', '.join(missing)} missing in {line.strip()}")
    if "nf" in parameters or "m" in parameters:
        raise ValueError(f"already a multiple device: {line.strip()}")
    drain, gate, source, bulk = fields[1:1 + TERMINALS]
    return fields[0], (drain, gate, source, bulk), fields[1 + TERMINALS], parameters


def merge(lines):
    """Lines of a netlist with parallel fingers merged, devices in order of first finger."""
    merged, groups = [], {}
    for line in lines:
        device = parse_transistor(line)
        if device is None:
            merged.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        values = {key: number(parameters[key]) for key in SUMMED}
        if source < drain:
            drain, source = source, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        key = (drain, gate, source, bulk, model, parameters["l"])
        if key not in groups:
            groups[key] = {"name": name, "fingers": 0, **{k: 0.0 for k in SUMMED}}
            merged.append(key)
        group = groups[key]
        group["fingers"] += 1
        for k in SUMMED:
            group[k] += values[k]
    result = []
    for entry in merged:
        if isinstance(entry, tuple):
            drain, gate, source, bulk, model, length = entry
            group = groups[entry]
            sizes = " ".join(f"{k}={group[k]:.6g}" for k in SUMMED)
            result.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {sizes} l={length} nf={group['fingers']}")
        else:
            result.append(entry)
    return result


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"{source}: no subcircuit")
    result = merge(lines)
    target.write_text("\n".join(result) + "\n")
    before = sum(1 for line in lines if parse_transistor(line))
    after = sum(1 for line in result if "nf=" in line)
    print(f"{source.name}: {before} fingers in {after} devices")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
