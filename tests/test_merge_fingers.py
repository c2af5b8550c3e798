import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "merge_fingers.py"
sys.path.insert(0, str(SCRIPT.parent))
import merge_fingers  # noqa: E402

NETLIST = """* extracted
.subckt core a b c vss
X0 a c vss sky130_fd_pr__res_high_po_0p35 l=200
X1 d g s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.15 ps=1 w=2 l=0.5
X2 s g d vss sky130_fd_pr__nfet_01v8 ad=0.15 pd=1 as=0.3 ps=2 w=2 l=0.5
X3 d g s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.15 ps=1 w=2 l=1
X4 d h s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.15 ps=1 w=2 l=0.5
C0 a b 1.5e-16
X5 d g s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=0.002k as=0.15 ps=1000m w=1 l=0.5
.ends
"""


def devices(lines):
    found = {}
    for line in lines:
        if "nf=" in line:
            fields = line.split()
            found[fields[0]] = (tuple(fields[1:5]), dict(field.split("=") for field in fields[6:]))
    return found


def test_parallel_fingers_merge_with_summed_sizes():
    merged = devices(merge_fingers.merge(NETLIST.splitlines()))
    nets, sizes = merged["X1"]
    assert nets == ("d", "g", "s", "vss")
    assert sizes["nf"] == "3"
    assert float(sizes["w"]) == pytest.approx(5)
    # X2 has drain and source the other way round, so its areas swap before they add
    assert float(sizes["ad"]) == pytest.approx(0.9)
    assert float(sizes["as"]) == pytest.approx(0.45)
    assert float(sizes["pd"]) == pytest.approx(6)


def test_other_length_or_gate_stays_apart():
    merged = devices(merge_fingers.merge(NETLIST.splitlines()))
    assert set(merged) == {"X1", "X3", "X4"}
    assert merged["X3"][1]["nf"] == "1" and merged["X3"][1]["l"] == "1"
    assert merged["X4"][0][1] == "h"


def test_other_lines_kept_in_order():
    result = merge_fingers.merge(NETLIST.splitlines())
    assert result[2].startswith("X0 a c vss")
    assert "C0 a b 1.5e-16" in result
    assert result[-1] == ".ends"
    assert result.index("C0 a b 1.5e-16") > [line.split()[0] for line in result].index("X1")


def test_garbled_device_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X1 d g s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5"])
    with pytest.raises(ValueError):
        merge_fingers.merge(["X1 d g s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.15 ps=1 w2 l=0.5"])
    with pytest.raises(ValueError):
        merge_fingers.merge(["X1 d g s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.15 ps=1 w=2 l=0.5 nf=2"])


def test_command_line(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text(NETLIST)
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "5 fingers in 3 devices" in result.stdout
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "x.spice")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    (tmp_path / "empty.spice").write_text("* nothing\n")
    empty = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "empty.spice"), str(tmp_path / "x.spice")],
                           capture_output=True, text=True)
    assert empty.returncode != 0


def test_scale_suffixes():
    assert merge_fingers.number("1.183k") == pytest.approx(1183)
    assert merge_fingers.number("2meg") == pytest.approx(2e6)
    assert merge_fingers.number("3m") == pytest.approx(3e-3)
    assert merge_fingers.number("0.5") == pytest.approx(0.5)
    with pytest.raises(ValueError):
        merge_fingers.number("1.2x")
