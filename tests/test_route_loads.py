import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("route_loads", os.path.join(ROOT, "layout", "route_loads.py"))
loads = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loads)

LEAF = """.subckt leaf vssa sum ctl
C0 sum vssa 10f
C1 sum ctl 0.2f
C2 ctl inner 1f
.ends
"""

# the route adds 7 fF to ground and 0.03 fF to the clock beside it, and couples nothing to the other leaf's clock
MACRO = """.subckt top vssa sense clk clk2
C0 sense vssa 17f
C1 sense clk 0.23f
C2 clk xa_inner 1f
C3 clk2 vssa 2f
C4 sense clk2 0.5f
.ends
"""

SCHEMATIC = """.subckt top vssa sense clk clk2
xa vssa sense clk leaf
.ends
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def figures(tmp_path, capsys, macro=MACRO, leaf=LEAF, schematic=SCHEMATIC):
    loads.main([write(tmp_path, "macro.spice", macro), write(tmp_path, "top.spice", schematic),
                "leaf=" + write(tmp_path, "leaf.spice", leaf), "--nets", "sense"])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return float(lines["sense_route_ff"]), lines["sense_coupling_ff"]


def test_known_route(tmp_path, capsys):
    route, coupling = figures(tmp_path, capsys)
    # 17 + 0.23 + 0.5 on sense in the macro, 10 + 0.2 on sum in the leaf
    assert route == pytest.approx(7.53, abs=1e-3)
    # clk2 is not in the leaf, so its 0.5 fF is the route's own and the worst
    assert coupling.startswith("0.5000") and coupling.endswith("clk2")


def test_worst_in_either_order(tmp_path, capsys):
    swapped = MACRO.replace("C1 sense clk 0.23f", "C1 sense clk 0.9f")
    _, coupling = figures(tmp_path, capsys, macro=swapped)
    assert coupling.startswith("0.7000") and coupling.endswith("clk")


def test_supplies_are_not_couplings():
    coupling = {frozenset(("sense", "vssa")): 5e-15, frozenset(("sense", "clk")): 1e-17}
    assert loads.worst_coupling(coupling, "sense") == ("clk", 1e-17)


def test_garbled_capacitor_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        figures(tmp_path, capsys, macro=MACRO.replace("17f", "seventeen"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit):
        loads.main([str(tmp_path / "none.spice"), str(tmp_path / "none.spice"), "leaf=none"])


def test_port_count_mismatch_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        figures(tmp_path, capsys, schematic=SCHEMATIC.replace("xa vssa sense clk leaf", "xa vssa sense leaf"))
