import csv
import fnmatch
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

# what each bench simulates, by the netlist that its decks or scripts instantiate
SOURCES = {
    "convert": "extracted layout",
    "linearity": "extracted layout",
    "convert_diff": "extracted layout",
    "convert_common": "extracted layout",
    "convert_stop": "extracted layout",
    "convert_ratio": "extracted layout",
    "powerdown": "extracted layout",
    "core_loop": "extracted layout",
    "agreement": "model against extracted layout",
    "model": "model",
    "mismatch": "model",
    "logic": "Icarus",
    "flow": "OpenROAD",
    "gain": "schematic",
    "stability": "schematic",
    "slew": "schematic",
    "supply": "schematic",
    "startup": "extracted layout",
    "switches": "extracted layout for the excitation, schematic for the steering switch",
    "comparator": "extracted layout",
    "clockguard": "extracted layout",
    "excitation": "extracted layout",
}

# the drawn leaf that a bench's run must hold extracted, where it is not the core (alone or in the macro)
LEAF_OF = {"startup": "tutis_bias", "comparator": "tutis_comparator", "clockguard": "tutis_clockguard", "switches": "tutis_excitation",
           "excitation": "tutis_excitation"}

# signoff names the extracted core in the cells it hands a run, by the project's netlist or by Magic's
EXTRACTED_MARK = re.compile(r"^\* (tutis_core|tutis_analog), extracted by (the project|Magic)\s*$", re.MULTILINE)

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SWEEP_HEADER = ["cx_pf", "code", "ideal_code", "error_pct_fs", "noise_ff"]
WAVE_SIGNALS = ["out", "vcm", "rst", "exc_hi", "cp", "cn", "fp", "fn", "cmp", "valid"]


@dataclass
class Config:
    name: str
    path: Path
    specs: list = field(default_factory=list)
    benches: list = field(default_factory=list)
    corners: list = field(default_factory=list)


@dataclass
class Row:
    config: str
    name: str
    about: str
    limit: str
    unit: str
    stretch: bool
    source: str
    worst: float | None = None
    where: str | None = None
    met: bool | None = None
    open_reason: str | None = None
    once: bool = False
    judged: str = ""

    @property
    def status(self):
        if self.met is None:
            words = "not run"
        else:
            words = "met" if self.met else "missed"
        if self.stretch:
            words += " (stretch)"
        if self.open_reason is not None:
            words += ", open"
        return words


def load_config(path, root):
    root = Path(root)
    path = Path(path)
    config = Config(name=path.stem, path=path)
    seen = set()

    def merge(file):
        if file in seen:
            raise ValueError(f"{file} is included twice")
        seen.add(file)
        with open(root / file, "rb") as handle:
            data = tomllib.load(handle)
        includes = data.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            merge(Path(included))
        config.specs += data.get("spec", [])
        config.benches += data.get("bench", [])
        config.corners += data.get("corner", [])
        return data

    top = merge(path.relative_to(root) if path.is_absolute() else path)
    config.name = top.get("name", config.name)
    for spec in config.specs:
        if "name" not in spec or "figure" not in spec or "." not in spec["figure"]:
            raise ValueError(f"{path}: a [[spec]] row without a name or a BENCH.NAME figure")
        if "min" not in spec and "max" not in spec:
            raise ValueError(f"{path}: row {spec['name']} has neither min nor max")
    return config


def configurations(root):
    """Every sign-off configuration, as CI runs them."""
    root = Path(root)
    # the whole macro first, then the drawn blocks
    paths = sorted((p for p in (root / "signoff").glob("*.toml") if not p.name.endswith(".limits.toml")),
                   key=lambda p: (p.stem != "tutis", p.stem))
    if not paths:
        raise ValueError(f"no configuration in {root / 'signoff'}")
    return [load_config(p.relative_to(root), root) for p in paths]


def read_values(path):
    """Figures of one configuration's last run, row name to a list of (where, value, unit)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise ValueError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise ValueError(f"{path}, line {number}: {len(line)} fields")
        row, where, text, unit, _ = line
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}, line {number}: value {text!r} is not a number") from None
        if not math.isfinite(value) or not row or not where:
            raise ValueError(f"{path}, line {number}: incomplete or not finite")
        values.setdefault(row, []).append((where, value, unit))
    return values


def read_pending(path):
    pending = {}
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        pending[key] = reason.strip()
    return pending


def pending_reason(pending, config, row):
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec" or not fnmatch.fnmatchcase(config, parts[0]):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return None


def read_table(path):
    """signoff's own table of a run, row description to its worst, unit, corner and status."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER:
        raise ValueError(f"{path}: header is not {' | '.join(TABLE_HEADER)}")
    table = {}
    for number, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_HEADER):
            raise ValueError(f"{path}, table line {number}: {len(row)} cells")
        about, _, worst, unit, where, _, _, status = row
        if about in table:
            raise ValueError(f"{path}: two rows are described as {about!r}")
        try:
            value = float(worst) if worst else None
        except ValueError:
            raise ValueError(f"{path}, table line {number}: worst {worst!r} is not a number") from None
        table[about] = {"worst": value, "unit": unit, "where": where or None, "met": verdict_of(status, path)}
    return table


def verdict_of(status, path):
    """met, missed or not measured, as signoff words a row's status."""
    if status.startswith("met"):
        return True
    if status.startswith("missed"):
        return False
    if status.startswith("not measured"):
        return None
    raise ValueError(f"{path}: status {status!r} is not met, missed or not measured")


def limit_text(spec):
    unit = spec.get("unit", "")
    gap = "" if unit.startswith("%") or not unit else " "
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}{gap}{unit}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}{gap}{unit}")
    return ", ".join(parts)


def source(figure):
    bench = figure.split(".")[0]
    if bench not in SOURCES:
        raise ValueError(f"bench {bench} of figure {figure} has no source in the datasheet's table")
    return SOURCES[bench]


def check_extracted(spec_folder, bench, wheres):
    """Each run of a bench that is listed as extracted must have had the extracted core, alone or in the macro."""
    for where in wheres:
        cells = Path(spec_folder) / bench / where.replace(" ", "_") / "cells.spice"
        if not cells.is_file():
            raise FileNotFoundError(f"{cells} is missing, so the netlist of {bench} at {where} is unknown")
        text = cells.read_text()
        if bench in LEAF_OF:
            mark = re.compile(rf"^\* {LEAF_OF[bench]}, extracted by (the project|Magic)\s*$", re.MULTILINE)
            if not mark.search(text):
                raise ValueError(f"{cells} does not hold the extracted {LEAF_OF[bench]}, but {bench} is listed as extracted")
        elif not EXTRACTED_MARK.search(text):
            raise ValueError(f"{cells} holds neither the extracted tutis_core nor the extracted macro, but {bench} is listed as extracted")


def judged(spec, wheres, corners, once):
    if once:
        return "once"
    if "samples" in spec:
        return f"{len(wheres)} samples"
    if len(wheres) > 1 and set(wheres) == corners:
        return "every corner"
    return ", ".join(wheres)


def summarize(config, build, pending):
    """Every row with the worst figure, its corner and its status as signoff's own table gives them."""
    spec_folder = Path(build) / "signoff" / config.name / "spec"
    values = read_values(spec_folder / "values.csv")
    table = read_table(spec_folder / "table.md")
    names = {spec["name"] for spec in config.specs}
    unknown = sorted(set(values) - names)
    if unknown:
        raise ValueError(f"{spec_folder / 'values.csv'} has rows that {config.path} lacks: {', '.join(unknown)}")
    once = {bench["name"] for bench in config.benches if "no_corners" in bench}
    corners = {corner["name"] for corner in config.corners}

    rows = []
    for spec in config.specs:
        bench = spec["figure"].split(".")[0]
        row = Row(config=config.name, name=spec["name"], about=spec.get("about", spec["name"]),
                  limit=limit_text(spec), unit=spec.get("unit", ""), stretch=bool(spec.get("stretch", False)),
                  source=source(spec["figure"]), once=bench in once,
                  open_reason=pending_reason(pending, config.name, spec["name"]))
        if row.about not in table:
            raise ValueError(f"{spec_folder / 'table.md'} has no row {row.about!r}")
        entry = table[row.about]
        found = values.get(spec["name"], [])
        if entry["worst"] is not None and entry["unit"] != row.unit:
            raise ValueError(f"row {row.name} is in {entry['unit']!r}, the configuration says {row.unit!r}")
        if found:
            if "extracted layout" in row.source:
                check_extracted(spec_folder, bench, [where for where, *_ in found])
            row.judged = judged(spec, [where for where, *_ in found], corners, row.once)
        row.worst, row.where, row.met = entry["worst"], entry["where"], entry["met"]
        rows.append(row)
    return rows


def verdict(build, config):
    path = Path(build) / "signoff" / config.name / "report.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    return json.loads(path.read_text())["verdict"]


def sweep_path(build, corner):
    return Path(build) / "signoff" / "tutis" / "spec" / "model" / corner / "model_sweep.csv"


def read_sweep(path):
    """The model's sweep over the sensor range at one corner, column name to array."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or [name.strip() for name in lines[0].split(",")] != SWEEP_HEADER:
        raise ValueError(f"{path}: header is not {','.join(SWEEP_HEADER)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(SWEEP_HEADER):
            raise ValueError(f"{path}, line {number}: {len(fields)} fields")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise ValueError(f"{path}, line {number}: a field is not a number") from None
    table = np.array(rows, dtype=float).reshape(-1, len(SWEEP_HEADER))
    if table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: fewer than two rows, or values that are not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: sensor capacitances do not rise")
    return {name: table[:, index] for index, name in enumerate(SWEEP_HEADER)}


def read_wave(path, vdd):
    """The first conversion of the convert bench's waveform file, with its window."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    time, columns = measure.read_table(path, len(WAVE_SIGNALS))
    wave = dict(zip(WAVE_SIGNALS, columns.T))
    ends = measure.crossings(time, wave["valid"], vdd / 2)
    if len(ends) == 0:
        raise ValueError(f"{path}: no conversion ends in the run")
    start, stop = (float(value) for value in measure.conversion_window(ends[0]))
    if start < time[0]:
        raise ValueError(f"{path}: the first conversion starts before the record")
    return time, wave, start, stop


def cell_area(gds, name):
    """Width, height and area of a top cell's bounding box, in um and um2."""
    import gdstk

    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} is missing (make layout builds it)")
    library = gdstk.read_gds(str(gds))
    cells = [cell for cell in library.top_level() if cell.name == name]
    if not cells:
        raise ValueError(f"{gds} has no top cell {name}")
    box = cells[0].bounding_box()
    if box is None:
        raise ValueError(f"{gds}: {name} is empty")
    scale = library.unit / 1e-6
    width = (box[1][0] - box[0][0]) * scale
    height = (box[1][1] - box[0][1]) * scale
    return width, height, width * height


def readme_section(text, heading):
    lines = text.splitlines()
    try:
        start = lines.index(heading) + 1
    except ValueError:
        raise ValueError(f"README.md has no heading {heading!r}") from None
    end = next((i for i in range(start, len(lines)) if lines[i].startswith("#")), len(lines))
    return lines[start:end]


def read_description(text):
    """The paragraphs before the first heading after the title, and the block diagram."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# "):
        raise ValueError("README.md does not start with its title")
    body = lines[1:next((i for i in range(1, len(lines)) if lines[i].startswith("#")), len(lines))]
    fence = [i for i, line in enumerate(body) if line.startswith("```")]
    if len(fence) < 2:
        raise ValueError("README.md has no block diagram before its first section")
    paragraphs = "\n".join(body[:fence[0]]).strip()
    diagram = "\n".join(body[fence[0] + 1:fence[1]])
    if not paragraphs or not diagram.strip():
        raise ValueError("README.md's description or block diagram is empty")
    return paragraphs, diagram


def read_subsection(text, heading):
    """The text of one subsection of README.md, which must not be empty."""
    body = "\n".join(readme_section(text, heading)).strip()
    if not body:
        raise ValueError(f"README.md's {heading!r} is empty")
    return body


def read_ports(text, subckt_line):
    """The Ports table of README.md, which must name every port of tutis_analog."""
    table = [line for line in readme_section(text, "## Ports") if line.startswith("|")]
    if len(table) < 3:
        raise ValueError("README.md's Ports section has no table")
    named = set()
    for line in table[2:]:
        cell = line.split("|")[1]
        named.update(re.sub(r"\[.*?\]", "", name).strip() for name in cell.split(","))
    ports = subckt_line.split()[2:]
    missing = [port for port in ports if port not in named]
    if missing:
        raise ValueError(f"README.md's Ports table lacks {', '.join(missing)}")
    return table


def analog_ports(spice_text):
    for line in spice_text.splitlines():
        if line.lower().startswith(".subckt tutis_analog "):
            return line
    raise ValueError("no .subckt tutis_analog line")
