# TUTIS

TUTIS is a capacitance-to-digital converter hard macro on SKY130 for the displacement sensors of stage and alignment position loops. It converts a grounded-shield sensor of 0 to 4 pF in 50 us (500 cycles of a 10 MHz clock) from a 1.62 to 1.98 V supply over -40 to 125 C, with a power-down mode and a defined wake-up.

It converts by multi-slope charge balancing with chopped excitation. Each conversion has two halves. In each half the integrator is reset, the excitation electrode steps by 0.9 V, and the sensor's charge lands on a 9.9 pF feedback capacitor. A coarse current of Vtap/Rc (0.45 V over 1.6 Mohm, 28 fC a cycle) removes it until the clocked comparator flips, and a fine current 16 times smaller balances the residue in a 64-cycle bang-bang dwell. The second half repeats with the step reversed, and the up/down counter subtracts it, so amplifier and comparator offsets, flicker noise, constant leakage and reset charge injection cancel. The output code is 16 Cx Vexc Rc / (Vtap Tclk), 1024 for 2 pF at the typical corner.

```
             vtp vtn vdump                         vexc
               |   |   |                            |
        +------+---+---+------+              +------+------+
  cp cn-| tutis_chargegen     |              | tutis_      |
  fp fn-| 4 res_high_po paths |              | excitation  |---- exc ---+
        | 8 steering gates    |              +------+------+            |
        +----------+----------+                     |                  === Cx, 20 pF cable
                   |                             exc_hi                 |
  sense -----------+------------------------------------------------ sense
                   |        9.9 pF   8 k T reset
                   |     +--||--+--/\/\--o o--+    rst
                   +-----+------|------------ +
                   |     |  tutis_opamp       |         tutis_comparator
            vcm ---|+    +------>-------------+--- out ---> preamp, latch --- cmp
                   (tutis_integrator)                           clk, en
        tutis_core = tutis_integrator + tutis_chargegen
        tutis_bias: beta multiplier, start-up, power-down, feeds amplifier and comparator

  tutis_logic (SystemVerilog): clk rst_n en cmp -> pd_n rst exc_hi cp cn fp fn code[15:0] valid ovr
```

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdda, vssa | supply | 1.62 to 1.98 V | analog supply |
| vcm | input | 0.6 V | virtual ground, integrator and comparator reference |
| vdump | input | 0.6 V | dump node for unused charge-generator current |
| vtp, vtn | input | 1.05 V, 0.15 V | reference taps, vcm plus and minus 0.45 V |
| vexc | input | 0.9 V | excitation level |
| exc | output | 0 or vexc | excitation electrode |
| sense | input | vcm | sense electrode, the summing node |
| en | digital in | | enable of the analog blocks, driven by the sequencer's pd_n |
| clk | digital in | 10 MHz | comparator clock |
| rst, exc_hi, cp, cn, fp, fn | digital in | | reset, excitation level and the four charge paths, from the sequencer |
| cmp | digital out | | decision, high when the integrator output is above vcm |
| code[15:0] | digital out | | result, two's complement with one fractional bit (LSB 0.5 code) |
| valid, ovr | digital out | | one-cycle pulse at each new code, overrange of that conversion |

After en rises the sequencer waits 70 cycles for the bias and the amplifier, so the first conversion starts 7 us after enable, and then converts continuously. A sensor near 0 pF can give a small negative code, which must be read as signed.

## Results

The figures below are from `signoff run signoff/tutis.toml` on the schematic (first-cut transistors with junction areas and estimated wire loads, no layout), except the logic rows, which come from Icarus.

RESULTS_TABLE

## Building and testing

The project needs ngspice 45 with d_cosim and its Icarus shim, Icarus Verilog, GNU make, Python 3 with numpy, scipy, pytest, gdstk and matplotlib, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. Only the last line of a `signoff run`, SIGNOFF PASS, counts as signed off. Until every row of the specification is met, the run ends in SIGNOFF OPEN or FAIL, and the items still open are listed in `signoff/pending`.

Convert a 2 pF sensor at the typical corner and print the code and its error:

    make convert

Run the tests (measurement code, logic testbench and reset test):

    make test

`.ci/run` installs the Python packages, builds the logic, runs the tests and runs `signoff run` on every configuration in `signoff/`.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block |
| rtl/ | sequencer, counter and their top, tutis_logic |
| benches/ | ngspice testbenches and the Python measurements that read their waveforms |
| design/ | gm/ID table generator and the sizing scripts |
| tests/ | pytest tests, the Icarus testbenches in tests/logic/, planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and the record of design failures |
