import json
import shutil
import sys
from pathlib import Path

import gdstk
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "datasheet"))
import generate  # noqa: E402
import plots  # noqa: E402
import results  # noqa: E402

EXTRACTED = "* The cells of bench convert\n* tutis_core, extracted by the project\n* tutis_core\n"
SCHEMATIC = "* The cells of bench convert\n* tutis_core\n.subckt tutis_core a b\n"


def project(tmp_path, cells=EXTRACTED):
    shutil.copytree(CASES / "signoff", tmp_path / "signoff")
    spec = tmp_path / "build" / "signoff" / "tutis" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / "values.csv", spec / "values.csv")
    shutil.copy(CASES / "table.md", spec / "table.md")
    for corner in ("tt", "ss_hot", "ff_hot"):
        (spec / "convert" / corner).mkdir(parents=True)
        (spec / "convert" / corner / "cells.spice").write_text(cells)
    (tmp_path / "build" / "signoff" / "tutis" / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    return tmp_path


def summary(root):
    config = results.load_config("signoff/tutis.toml", root)
    pending = results.read_pending(root / "signoff" / "pending")
    return {row.name: row for row in results.summarize(config, root / "build", pending)}


def test_known_rows(tmp_path):
    rows = summary(project(tmp_path))
    assert list(rows) == ["error", "error_stretch", "gain", "agreement", "window", "margin"]

    assert (rows["error"].worst, rows["error"].where, rows["error"].status) == (0.12, "ss_hot", "met")
    assert rows["error"].limit == "at most 0.2% FS"
    assert rows["error"].source == "extracted layout"

    assert (rows["error_stretch"].worst, rows["error_stretch"].status) == (0.12, "missed (stretch)")

    assert (rows["gain"].worst, rows["gain"].where, rows["gain"].status) == (77.25, "ss_cold", "met")
    assert rows["gain"].limit == "at least 75 dB"
    assert rows["gain"].source == "schematic"

    assert (rows["window"].worst, rows["window"].where) == (0.15, "ff_hot")
    assert rows["window"].limit == "at least 0.1 V, at most 1 V"

    assert (rows["margin"].worst, rows["margin"].status) == (44.0, "missed, open")
    assert rows["margin"].open_reason.startswith("44 deg at ss_hot")

    assert rows["agreement"].worst is None
    assert rows["agreement"].status == "not run, open"
    assert rows["agreement"].source == "model against extracted layout"


def test_status_is_signoffs_own(tmp_path):
    root = project(tmp_path)
    table = root / "build" / "signoff" / "tutis" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 0.12 | % FS | ss_hot | 0.05 | 0.12 | met on the schematic |",
                                               "| 0.12 | % FS | ss_hot | 0.05 | 0.12 | missed on the schematic |"))
    assert summary(root)["error"].status == "missed"


@pytest.mark.parametrize("old, new", [
    ("| Row | Limit |", "| Name | Limit |"),
    ("| 77.25 | dB | ss_cold |", "| high | dB | ss_cold |"),
    ("| 44 | deg | ss_hot | 44 | 52 | missed on the schematic |", "| 44 | deg | ss_hot | 44 | 52 | unclear |"),
    ("| Loop phase margin | at least 45 | 44 | deg | ss_hot | 44 | 52 | missed on the schematic |\n", ""),
    ("| Open-loop DC gain | at least 75 | 77.25 | dB | ss_cold | 77.25 | 81.5 |",
     "| Open-loop DC gain | at least 75 | 77.25 | V | ss_cold | 77.25 | 81.5 |"),
])
def test_garbled_table_fails(tmp_path, old, new):
    root = project(tmp_path)
    table = root / "build" / "signoff" / "tutis" / "spec" / "table.md"
    text = table.read_text()
    assert old in text
    table.write_text(text.replace(old, new))
    with pytest.raises(ValueError):
        summary(root)


def test_missing_table_fails(tmp_path):
    root = project(tmp_path)
    (root / "build" / "signoff" / "tutis" / "spec" / "table.md").unlink()
    with pytest.raises(FileNotFoundError):
        summary(root)


def test_missing_values_fail(tmp_path):
    root = project(tmp_path)
    (root / "build" / "signoff" / "tutis" / "spec" / "values.csv").unlink()
    with pytest.raises(FileNotFoundError):
        summary(root)


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit\nerror,tt,0.05,% FS\n",
    "row,where,value,unit,netlist\nerror,tt,abc,% FS,schematic\n",
    "row,where,value,unit,netlist\nerror,tt,nan,% FS,schematic\n",
    "row,where,value,unit,netlist\nerror,tt,0.05,% FS\n",
    "row,where,value,unit,netlist\nerror,,0.05,% FS,schematic\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        results.read_values(path)


def test_values_of_another_configuration_fail(tmp_path):
    root = project(tmp_path)
    path = root / "build" / "signoff" / "tutis" / "spec" / "values.csv"
    path.write_text(path.read_text() + "slack,tt,0.3,ns,schematic\n")
    with pytest.raises(ValueError, match="slack"):
        summary(root)


def test_extracted_bench_without_the_extraction_fails(tmp_path):
    with pytest.raises(ValueError, match="extracted"):
        summary(project(tmp_path, cells=SCHEMATIC))


def test_extracted_bench_without_its_cells_fails(tmp_path):
    root = project(tmp_path)
    (root / "build" / "signoff" / "tutis" / "spec" / "convert" / "ff_hot" / "cells.spice").unlink()
    with pytest.raises(FileNotFoundError):
        summary(root)


def test_magic_extraction_counts(tmp_path):
    (tmp_path / "core_loop" / "tt").mkdir(parents=True)
    (tmp_path / "core_loop" / "tt" / "cells.spice").write_text("* The cells of bench core_loop\n* tutis_core, extracted by Magic\n")
    results.check_extracted(tmp_path, "core_loop", ["tt"])


@pytest.mark.parametrize("bench, good, bad", [
    ("convert", "* tutis_analog, extracted by the project\n", "* tutis_analog\n"),
    ("startup", "* tutis_bias, extracted by Magic\n", EXTRACTED),
])
def test_extracted_cell_of_each_bench(tmp_path, bench, good, bad):
    folder = tmp_path / bench / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n" + good)
    results.check_extracted(tmp_path, bench, ["tt"])
    (folder / "cells.spice").write_text(bad)
    with pytest.raises(ValueError):
        results.check_extracted(tmp_path, bench, ["tt"])


def test_sample_folders(tmp_path):
    (tmp_path / "convert" / "tt_sample_3").mkdir(parents=True)
    (tmp_path / "convert" / "tt_sample_3" / "cells.spice").write_text(EXTRACTED)
    results.check_extracted(tmp_path, "convert", ["tt sample 3"])


def test_unknown_bench_fails():
    assert results.source("core_loop.pm_deg") == "extracted layout"
    assert results.source("mismatch.error_pct_fs") == "model"
    with pytest.raises(ValueError):
        results.source("swing.out_v")


def test_pending_keys():
    pending = {"tutis:spec:noise*": "reason a", "core:spec": "reason b", "model": "not a row"}
    assert results.pending_reason(pending, "tutis", "noise_stretch") == "reason a"
    assert results.pending_reason(pending, "tutis", "gain") is None
    assert results.pending_reason(pending, "core", "core_phase_margin") == "reason b"
    assert results.pending_reason(pending, "tutis", "model") is None


def test_sweep_known_answer():
    sweep = results.read_sweep(CASES / "model_sweep.csv")
    assert list(sweep["cx_pf"]) == [0, 1, 2, 4]
    assert sweep["code"][1] == 512.5
    assert sweep["error_pct_fs"][2] == pytest.approx(0.0488)
    assert sweep["noise_ff"][3] == pytest.approx(0.7)


@pytest.mark.parametrize("text", [
    "",
    "cx_pf,code,error_pct_fs,noise_ff\n0,0,0,0.6\n4,2048,0,0.7\n",
    "cx_pf,code,ideal_code,error_pct_fs,noise_ff\n0,0,0,0,0.6\n",
    "cx_pf,code,ideal_code,error_pct_fs,noise_ff\n0,0,0,0,0.6\n4,2048,2048,x,0.7\n",
    "cx_pf,code,ideal_code,error_pct_fs,noise_ff\n0,0,0,0,0.6\n4,2048,2048,0\n",
    "cx_pf,code,ideal_code,error_pct_fs,noise_ff\n4,2048,2048,0,0.7\n0,0,0,0,0.6\n",
    "cx_pf,code,ideal_code,error_pct_fs,noise_ff\n0,0,0,0,0.6\n4,2048,2048,inf,0.7\n",
])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "model_sweep.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        results.read_sweep(path)


def test_missing_sweep_corner_fails(tmp_path):
    folder = results.sweep_path(tmp_path, "tt").parent
    folder.mkdir(parents=True)
    shutil.copy(CASES / "model_sweep.csv", folder)
    assert set(plots.model_sweeps(tmp_path, ["tt"])) == {"tt"}
    with pytest.raises(FileNotFoundError, match="ss_hot"):
        plots.model_sweeps(tmp_path, ["tt", "ss_hot"])


def write_wave(path, valid_at, vdd=1.8, duration=60.2e-6):
    time = np.linspace(0, duration, 6021)
    columns = [np.full_like(time, 0.7), np.full_like(time, 0.6)]
    columns += [np.zeros_like(time)] * 7
    columns.append(np.where((time >= valid_at) & (time < valid_at + 100e-9), vdd, 0.0))
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))


def test_wave_window(tmp_path):
    write_wave(tmp_path / "convert_wave.txt", 59.65e-6)
    time, wave, start, stop = results.read_wave(tmp_path / "convert_wave.txt", 1.8)
    assert stop == pytest.approx(58.05e-6, abs=10e-9)
    assert start == pytest.approx(8.05e-6, abs=10e-9)
    assert wave["out"][0] == pytest.approx(0.7)
    assert wave["vcm"][0] == pytest.approx(0.6)


def test_wave_without_a_conversion_fails(tmp_path):
    write_wave(tmp_path / "convert_wave.txt", 70e-6)
    with pytest.raises(ValueError, match="no conversion"):
        results.read_wave(tmp_path / "convert_wave.txt", 1.8)
    with pytest.raises(FileNotFoundError):
        results.read_wave(tmp_path / "missing.txt", 1.8)


def test_wave_with_a_column_missing_fails(tmp_path):
    write_wave(tmp_path / "convert_wave.txt", 59.65e-6)
    table = np.loadtxt(tmp_path / "convert_wave.txt")
    np.savetxt(tmp_path / "convert_wave.txt", table[:, :-2])
    with pytest.raises(ValueError):
        results.read_wave(tmp_path / "convert_wave.txt", 1.8)


def write_gds(path, name="tutis_core"):
    library = gdstk.Library()
    cell = library.new_cell(name)
    cell.add(gdstk.rectangle((-5, 2), (15, 32), layer=68))
    library.write_gds(str(path))


def test_cell_area(tmp_path):
    write_gds(tmp_path / "core.gds")
    width, height, area = results.cell_area(tmp_path / "core.gds", "tutis_core")
    assert (width, height) == pytest.approx((20.0, 30.0))
    assert area == pytest.approx(600.0)


def test_cell_area_without_the_cell_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="make layout"):
        results.cell_area(tmp_path / "core.gds", "tutis_core")
    write_gds(tmp_path / "other.gds", "tutis_other")
    with pytest.raises(ValueError):
        results.cell_area(tmp_path / "other.gds", "tutis_core")


def test_ports_of_the_readme():
    readme = (ROOT / "README.md").read_text()
    subckt = results.analog_ports((ROOT / "circuits" / "tutis_analog.spice").read_text())
    table = results.read_ports(readme, subckt)
    assert table[0].startswith("| port |")
    assert any(line.startswith("| cmp |") for line in table)
    with pytest.raises(ValueError, match="vbias"):
        results.read_ports(readme, subckt + " vbias")


def test_description_of_the_readme():
    paragraphs, diagram = results.read_description((ROOT / "README.md").read_text())
    assert paragraphs.startswith("TUTIS is")
    assert "tutis_core" in diagram
    with pytest.raises(ValueError):
        results.read_description("# TUTIS\n\nno diagram\n\n## Ports\n")


def test_subsections_of_the_readme():
    readme = (ROOT / "README.md").read_text()
    for heading in generate.SUBSECTIONS:
        assert results.read_subsection(readme, f"### {heading}")
    assert "| ratiometric | diff |" in results.read_subsection(readme, "### Ratio modes")
    text = "# TUTIS\n\n## Ports\n\n### Clock\n\n### Ratio modes\n\nmodes\n"
    assert results.read_subsection(text, "### Ratio modes") == "modes"
    with pytest.raises(ValueError, match="empty"):
        results.read_subsection(text, "### Clock")
    with pytest.raises(ValueError, match="no heading"):
        results.read_subsection(text, "### Modes")


def test_conditions_beside_their_rows(tmp_path):
    rows = list(summary(project(tmp_path)).values())
    lines = generate.results_table(rows, {("tutis", "gain"): "with the loop open"})
    assert any(line.startswith("| gain | Open-loop DC gain, with the loop open | at least 75 dB |") for line in lines)
    assert any(line.startswith("| error | Conversion error at 2 pF | at most 0.2% FS |") for line in lines)
    with pytest.raises(ValueError, match="wakeup"):
        generate.results_table(rows, {("tutis", "wakeup"): "with the references applied"})
    with pytest.raises(ValueError, match="gain"):
        generate.results_table(rows, {("core", "gain"): "with the loop open"})


def test_rendered_sheet(tmp_path, monkeypatch):
    monkeypatch.setattr(generate, "CONDITIONS", {("tutis", "gain"): "with the loop open"})
    root = project(tmp_path)
    shutil.copy(ROOT / "README.md", root)
    (root / "circuits").mkdir()
    shutil.copy(ROOT / "circuits" / "tutis_analog.spice", root / "circuits")
    (root / "build" / "gds").mkdir()
    for name in generate.DRAWN:
        write_gds(root / "build" / "gds" / f"{name}.gds", name)
    (root / "doc").mkdir()
    for name in (plots.MODEL_ERROR, plots.MODEL_NOISE, plots.CONVERSION, generate.LAYOUT_PLOT):
        (root / "doc" / name).write_bytes(b"")

    text = generate.render(root, root / "build", root / "doc" / "datasheet.md")
    lines = text.splitlines()
    assert lines[0] == generate.FIRST_LINE
    assert ("| error | Conversion error at 2 pF | at most 0.2% FS | 0.12% FS | ss_hot | every corner | met "
            "| extracted layout |") in lines
    assert ("| gain | Open-loop DC gain, with the loop open | at least 75 dB | 77.25 dB | ss_cold | ss_hot, ss_cold "
            "| met | schematic |") in lines
    assert "| tutis_core | 20.0 um | 30.0 um | 600 um2 |" in lines
    assert "- agreement: Model code against the transistors" in lines
    assert "signoff/tutis.toml (OPEN)" in text
    assert "## Ratio modes" in lines and "## Clock" in lines

    (root / "doc" / plots.CONVERSION).unlink()
    with pytest.raises(FileNotFoundError):
        generate.render(root, root / "build", root / "doc" / "datasheet.md")
