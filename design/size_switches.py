"""Switch widths from on-resistance tables that ngspice makes from the kit.

Each table entry is the on-resistance of a 1 um wide device (ohm um) with
both terminals at the switch's working level and full gate drive, at the
corner where the switch conducts least (ss, -40 C, 1.62 V).
"""

import os
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CORNER, TEMP, VDD = "ss", -40, 1.62
RC = 1.6e6

# name: device, length, level, gate, body, polarity
SWITCHES = {
    "steer_n": ("nfet_01v8_lvt", 0.35, 0.6, VDD, 0.0),
    "steer_p": ("pfet_01v8_lvt", 0.35, 0.6, 0.0, VDD),
    "exc_p": ("pfet_01v8_lvt", 0.35, 0.9, 0.0, 0.9),
    "exc_n": ("nfet_01v8", 0.15, 0.0, VDD, 0.0),
}


def on_resistance(device, length, level, gate, body):
    deck = f"""on-resistance {device}
.lib {LIBRARY} {CORNER}
.temp {TEMP}
vd d 0 {level + 1e-3}
vs s 0 {level}
vg g 0 {gate}
vb b 0 {body}
x1 d g s b sky130_fd_pr__{device} w=1 l={length} ad=0.29 as=0.29 pd=2.58 ps=2.58
.control
set num_threads=1
op
print 1e-3/abs(i(vs))
.endc
.end
"""
    with tempfile.TemporaryDirectory() as work:
        Path(work, "ron.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "ron.sp"], cwd=work, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.startswith("1e-3/abs(i(vs))"):
            return float(line.split("=")[1])
    raise RuntimeError(f"ngspice gave no on-resistance for {device}:\n{result.stdout[-1500:]}")


def main():
    table = {name: on_resistance(*spec) for name, spec in SWITCHES.items()}
    for name, value in table.items():
        print(f"{name:8s} {value / 1e3:8.2f} kohm um at {CORNER} {TEMP} C {VDD} V")

    # steering: n and p in parallel, under 0.5% of rc with a factor of 2 in hand
    steer_target = 0.005 * RC / 2
    per_um = 1 / (1 / table["steer_n"] + 1 / table["steer_p"])
    print(f"steering gate  {per_um / steer_target:6.2f} um of each device for {steer_target / 1e3:.1f} kohm (netlist 0.84 um)")

    # excitation: 2 kohm to vexc, 10 uV within 1 us on 24 pF with margin
    exc_target = 1e3
    print(f"exc to vexc    {table['exc_p'] / exc_target:6.2f} um for {exc_target / 1e3:.1f} kohm (netlist 20 um)")
    print(f"exc to ground  {table['exc_n'] / exc_target:6.2f} um for {exc_target / 1e3:.1f} kohm (netlist 2 um)")


if __name__ == "__main__":
    main()
