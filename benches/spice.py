"""Running the model's block decks under signoff and reading what they print or write."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def environment():
    """Header, netlist and run folder of a command bench."""
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR"}
    found = {}
    for key, name in names.items():
        value = os.environ.get(name)
        if not value:
            raise RuntimeError(f"{name} is not set")
        found[key] = Path(value)
    for key in ("header", "netlist"):
        if not found[key].is_file():
            raise RuntimeError(f"{found[key]} is missing")
    found["folder"].mkdir(parents=True, exist_ok=True)
    return found


def write_deck(template, header, netlist, path, replace=None):
    """The template with the corner's header and the cells included after its title line."""
    lines = Path(template).read_text().splitlines()
    if not lines or not lines[0].strip():
        raise ValueError(f"{template} has no title line")
    body = "\n".join(lines[1:])
    for key, value in (replace or {}).items():
        if key not in body:
            raise ValueError(f"{template} has no {key}")
        body = body.replace(key, value)
    text = f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"
    Path(path).write_text(text)
    return Path(path)


def run(deck, folder, limit_s=1200):
    """Runs ngspice in batch mode in folder and returns its output.

    ngspice can exit with status 0 after a failed analysis, so its log is also
    searched for the usual error lines.
    """
    deck = Path(deck)
    log = Path(folder) / (deck.stem + ".log")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=limit_s)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} on {deck.name}, see {log}")
    for line in output.splitlines():
        lower = line.lower()
        if lower.startswith("error") or "singular matrix" in lower or "timestep too small" in lower \
                or "no such vector" in lower or "failed" in lower:
            raise RuntimeError(f"{deck.name}: {line.strip()}")
    return output


def print_figures(figures):
    """Figures as the name = number lines that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def figures(output, names):
    """The values printed as 'name = number' for every name asked for."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"{match.group(1)} is not a number: {match.group(2)}")
            if not np.isfinite(value):
                raise ValueError(f"{match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return found


def read_columns(path, count, minimum_rows=10):
    """A wrdata file with one scale column and count value columns.

    Complex vectors take two columns, real and imaginary, so count is the number
    of columns after the scale.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(x) for x in fields]
        except ValueError:
            if number == 1:
                continue
            raise ValueError(f"{path}:{number}: not a number: {line.strip()}")
        if len(values) != count + 1:
            raise ValueError(f"{path}:{number}: expected {count + 1} columns, got {len(values)}")
        rows.append(values)
    if len(rows) < minimum_rows:
        raise ValueError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    if data[0, 0] <= 0 or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: the scale column is not positive and increasing")
    return data
