# TUTIS

TUTIS is a capacitance-to-digital converter hard macro on SKY130 for the displacement sensors of stage and alignment position loops. It converts a grounded-shield sensor of 0 to 4 pF in 50 us (500 cycles of a 10 MHz clock) from a 1.62 to 1.98 V supply over -40 to 125 C, with a power-down mode and a defined wake-up.

It converts by multi-slope charge balancing with chopped excitation. Each conversion has two halves. In each half the integrator is reset, the excitation electrode steps by 0.9 V, and the sensor's charge lands on a 9.9 pF feedback capacitor. A coarse current of Vtap/Rc (0.45 V over 1.6 Mohm, 28 fC a cycle) removes it until the clocked comparator flips, and a fine current 16 times smaller balances the residue in a 64-cycle bang-bang dwell. The second half repeats with the step reversed, and the up/down counter subtracts it, so amplifier and comparator offsets, flicker noise, constant leakage and reset charge injection cancel. The output code is 16 Cx Vexc Rc / (Vtap Tclk), 1024 for 2 pF at the typical corner.

```
                                   tutis_analog
  +-----------------------------------------------------------------------------+
  |                    tutis_core                                               |
  |  +---------------------------------------------------------+                |
  |  | tutis_chargegen                 tutis_integrator        |                |
  |  |  vtp,vtn -> Rc, Rf -> steering   9.9 pF, 8 k T reset    |  tutis_        |
  |  |  cp cn fp fn  ---> sum or vdump  tutis_opamp    out ----+-> comparator --+--> cmp
  |  +-----------------------------+---------------------------+   clk, en      |
  |                                |                                            |
  |  tutis_excitation              | sense                       tutis_bias     |
  |  exc_hi -> vexc or vssa        |                             en -> iamp,icmp|
  +-------+------------------------+--------------------------------------------+
          | exc                    | sense
          +------------ Cx --------+          (20 pF of cable on each electrode)

  tutis_logic (rtl/): clk rst_n en cmp -> pd_n rst exc_hi cp cn fp fn code[15:0] valid ovr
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

The figures below come from one `.ci/run` on a clean clone, that is `signoff run signoff/tutis.toml`, and are all schematic figures (first-cut transistors with junction areas and estimated wire loads, no layout), except the logic rows, which come from Icarus. Each names its bench.

| figure | limit | result | corners | bench |
|---|---|---|---|---|
| conversion error at 2 pF | at most 0.2% FS | 0.035% FS at tt, 0.028 to 0.074% FS over the four corners | tt, ss_hot, ss_cold, ff_hot | convert |
| code at 2 pF (ideal) | | 1026.5 (1025.8) at tt, 1202.5 (1200.7) at ss_hot, 1099 (1098.4) at ss_cold, 961.5 (960.2) at ff_hot | every corner | convert |
| wake-up, enable to the first good conversion | at most 10 us | 7.05 us | every corner | convert |
| active power at 1.8 V | at most 0.75 mW | 0.46 mW | tt | convert |
| integral nonlinearity over 0.5, 2 and 3.5 pF | at most 0.1% FS | 0.037% FS | tt | linearity |
| power-down current, clock running | at most 5 uA | 1.83 uA, plus 0.32 uA between the reference taps | ff_hot | powerdown |
| amplifier open-loop DC gain | at least 75 dB | 85.9 dB at ss_hot, 93.2 dB at ss_cold | ss_hot, ss_cold | gain |
| integrator loop phase margin | at least 45 deg | 50.0 deg (ff_hot, in reset), at least 65.8 deg integrating | every corner | stability |
| bias start-up to 95% | at most 5 us | 0.54 us, 99.9% by 0.93 us | every corner | startup |
| steering switch on-resistance | at most 8 kohm | 4.6 kohm | ss_cold, ff_hot | switches |
| excitation switch on-resistance | at most 2 kohm | 0.83 kohm | ss_cold, ff_hot | switches |
| amplifier power-down current | at most 1.5 uA | 0.69 uA | ff_hot | supply |
| comparator decisions at +-50 uV | 12 of 12 | 12 | every corner | comparator |
| noise at 2 pF (model, estimate from `.noise`) | at most 2 fF rms | 1.32 fF at tt, 1.16 to 1.59 fF over the four corners | every corner | model |
| conversion error at 2 pF with mismatch (model) | at most 0.2% FS | 0.066% FS at worst, 0.048% FS at best | 12 samples at tt | mismatch |
| logic testbench failures, unknowns after reset | 0 | 0, 0 | Icarus | logic |
| worst error left by the fine dwell | at most 0.5 code | 0.427 code | Icarus | logic |

The stretch row of 0.05% FS is missed at ss_hot and ff_hot. The two model rows come from `signoff sim` of the `model` bench at each corner and of the `mismatch` bench, not yet from a whole `.ci/run`. They take their parameters from block simulations on schematic transistors that the `model` and `mismatch` benches run at the same corner or sample, and doc/model.md describes them. The noise figure is an estimate from `.noise`, weighted with the conversion's own sampling. It assumes the 12-cycle mean as each half's result, while `rtl/` still takes the midpoint of the extremes over six cycles, with which the model gives 1.41 to 1.81 fF. The stretch row of 1 fF is missed at every corner. The model's code at 0.5 and 3.5 pF, its agreement with the transistors, and the flow and layout rows are not built yet and stand in `signoff/pending`.

At tt, `make convert` took 4 min 5 s and 4 min 1 s in two runs of the present deck on one thread of an otherwise idle 8-core machine (58.6 us of circuit time, the 7 us wake-up included), and 3 min 29 s to 3 min 45 s in earlier runs of the same circuit, against a budget of 4 minutes. The run time therefore stays open in `signoff/pending`.

## Building and testing

The project needs ngspice 45 with d_cosim and its Icarus shim, Icarus Verilog, GNU make, Python 3 with numpy, scipy, pytest, gdstk and matplotlib, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. Only the last line of a `signoff run`, SIGNOFF PASS, counts as signed off. Until every row of the specification is met, the run ends in SIGNOFF OPEN or FAIL, and the items still open are listed in `signoff/pending`.

Convert a 2 pF sensor at the typical corner and print the code and its error:

    make convert

Check the noise model against whole conversions with a seeded noise source at the amplifier input (outside CI, about 45 minutes with two runs in parallel). The result is recorded in doc/noise_check.md:

    make noise-check

Run the tests (measurement code, logic testbench and reset test):

    make test

`.ci/run` installs the Python packages, builds the logic, runs the tests and runs `signoff run` on every configuration in `signoff/`.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block |
| rtl/ | sequencer, counter and their top, tutis_logic |
| benches/ | ngspice testbenches and the Python measurements that read their waveforms |
| model/ | Python model of errors and noise |
| design/ | gm/ID table generator and the sizing scripts |
| tests/ | pytest tests, the Icarus testbenches in tests/logic/, planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and the record of design failures |
