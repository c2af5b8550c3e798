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
  |  |  paths   ---> sum or vdump       tutis_opamp    out ----+-> comparator --+--> cmp
  |  +-------^---------------------+---------------------------+   clk, en      |
  |          | gated paths         |                                            |
  |  tutis_clockguard              |                             tutis_bias     |
  |  cp cn fp fn, clk, rst ------> clk_lost                      en -> iamp,icmp|
  |                                |                                            |
  |  tutis_excitation              | sense                                      |
  |  exc_hi, exc_b_hi -> vexc or vssa                                           |
  +-------+---------------+--------+--------------------------------------------+
          | exc           | exc_b  | sense
          +---- Ca -------|--------+
                          +-- Cb --+          (20 pF of cable on each electrode)

  tutis_logic (rtl/): clk rst_n en cmp diff ratiometric clk_lost
                      -> pd_n rst exc_hi exc_b_hi cp cn fp fn code[15:0] ratio[15:0] valid ovr err den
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
| exc_b | output | 0 or vexc | second excitation electrode, opposite to exc in differential mode and at vssa otherwise |
| sense | input | vcm | sense electrode, the summing node |
| en | digital in | | enable of the analog blocks, driven by the sequencer's pd_n |
| clk | digital in | 10 MHz | comparator clock |
| rst, exc_hi, exc_b_hi, cp, cn, fp, fn | digital in | | reset, levels of the two excitation electrodes and the four charge paths, from the sequencer |
| cmp | digital out | | decision, high when the integrator output is above vcm |
| clk_lost | digital out | | clock guard tripped, held until rst is high with the clock running |
| diff | digital in | | differential mode, read by the sequencer at the start of each conversion |
| ratiometric | digital in | | ratio modes, read with diff at the start of each conversion |
| code[15:0] | digital out | | result, two's complement with one fractional bit (LSB 0.5 code) |
| ratio[15:0] | digital out | | quotient, two's complement with LSB 2^-13 (-4 to +4), 0 with ratiometric low |
| valid | digital out | | one-cycle pulse at each new word, 16 cycles after the end of its conversion |
| ovr | digital out | | overrange of that conversion, or its ratio saturated |
| err | digital out | | clock guard tripped during that conversion, or during its partner in the (a - b) / (a + b) mode |
| den | digital out | | the word is a denominator of a / Cref, or b in the (a - b) / (a + b) mode |

After en rises the sequencer waits 70 cycles for the bias and the amplifier, so the first conversion starts 7 us after enable, and then converts continuously. The wake-up time and the first conversion's figures hold only while vcm, vdump, vtp, vtn and vexc stay applied through power-down, where the closed dump switches keep the charge paths' resistors settled from the taps. References that rise together with en leave the first conversion at small capacitance outside the error row. A sensor near 0 pF can give a small negative code, which must be read as signed.

With diff high a conversion is differential. exc_b_hi is then the complement of exc_hi, registered on the same edge, so exc_b steps opposite to exc and the code is 16 (Ca - Cb) Vexc Rc / (Vtap Tclk) for a sensor Ca on exc and Cb on exc_b, with ovr as in single-ended mode. diff is read only in the first cycle of a conversion, while the integrator is in reset, and holds for the whole conversion. With diff low exc_b_hi stays low.

The clock guard (tutis_clockguard) watches clk with one timer for each clock level. Each timer's capacitor is charged from a poly resistor while the clock is at its level and held empty while the clock is at the other, so the guard trips once a phase has lasted 129 ns at tt, 97 ns (ff_hot) to 176 ns (ss_cold) over the four corners and 95 ns at ff, -40 C, 1.98 V with low passives, whether the clock stopped or one phase was stretched, high or low (extracted layout, clockguard bench of the `.ci/run` of d7164a7 and `make guard-fastest`). While it is tripped, cp, cn, fp and fn are held low ahead of the drawn core, so every path is steered to the dump node, and they follow the logic again within 4.3 ns of the next edge at that fastest crossing. clk_lost is set by the trip and held until rst is high with the clock running. en low clears it and stops the guard.

err is set for a conversion in which clk_lost was high at the end of a cycle with rst low, and it is presented and held with code and ovr. The last cycle of the second half is the exception. A stop there is seen only at the edge that completes the code, which rests on decisions already taken, and the next conversion starts in reset, so neither conversion is flagged. With err high the code and ovr carry no meaning.

### Ratio modes

The code follows the coarse path's poly resistor, about 550 ppm/K. A ratio of two conversions by the same macro divides Rc, Vexc, Vtap and Tclk out, so with ratiometric high the logic presents a quotient on ratio[15:0] beside the code. The mode is registered with diff in the first cycle of a conversion, and the electrode that a ratio conversion steps is chosen in its second cycle, while both electrodes are low. No conversion steps both electrodes in the same direction, so each half carries one electrode of at most 4 pF.

| ratiometric | diff | mode | conversions | ratio |
|---|---|---|---|---|
| 0 | 0 | single-ended | exc steps, exc_b at vssa | 0 |
| 0 | 1 | differential | exc_b steps opposite to exc | 0 |
| 1 | 0 | a / Cref | a numerator steps exc alone, a denominator steps exc_b alone in the same way | numerator over the mean of the denominators |
| 1 | 1 | (a - b) / (a + b) | a alone and b alone in turn, a first | from the conversion and the one before it |

In the a / Cref mode a reference capacitor Cref is connected from exc_b to sense (a C0G part, or the reference electrode of the sensor head). The first conversion after enable or after a mode change is a denominator, and after an accepted denominator 15 numerators follow before the next one. A numerator presents its code over the mean of the last four accepted denominator codes. A denominator is rejected if its code is below 256 codes, if it has ovr or err, or if it lies more than 4 codes from that mean, and the next conversion is then a denominator again. Two rejected denominators in a row that agree within 4 codes, each at least 256 codes and without a flag, restart the mean with those two, because the reference has really changed. An accepted denominator presents its code over the mean that includes it, and a rejected one presents a saturated ratio with ovr. Enable low and a mode change empty the mean, and while it is empty a numerator presents a saturated ratio with ovr.

In the (a - b) / (a + b) mode each ratio comes from its own conversion and the one before it, 50 us apart, so a gap sensor that moves is never divided by a stale sum. The ratio carries ovr or err when either conversion does, and a + b below 256 codes saturates it with ovr. The first conversion after enable or a mode change has no partner and presents a saturated ratio with ovr.

A quotient of 4 or more in size saturates to 0x7fff or 0x8000, by its sign, with ovr, decided before the divide, and a ratio without a valid denominator saturates to 0x7fff. Otherwise the quotient is truncated toward zero. The divider produces one bit a cycle, so code, ratio, ovr, err and den are presented together with valid 16 cycles (1.6 us) after the edge that ends the conversion, in every mode.

### Clock

| item | requirement |
|---|---|
| frequency | 10 MHz |
| each phase | 40 to 60 ns |
| edges | 1 ns, none missing |

A phase longer than 60 ns that ends before the clock guard trips is not flagged, and it moves the code. The paths deliver charge for as long as they are steered while the counter counts cycles, so in the coarse phase each nanosecond by which a phase outlasts 50 ns lowers the code by about 0.075 code, and in the dwell by about 0.005 code. One high phase stretched by 20 ns in the coarse phase at tt gave 1025 against 1026.5 for the next conversion, with err low, and one stretched to 300 ns ended its conversion with err high and the next at 1026.5 with err low (extracted layout, `make stretch`). At that rate a phase just short of the trip at ss_cold (176 ns with the guard extracted) would move the code by about 9.5 codes (0.46% FS), an estimate that was not run.

## Results

The figures below come from one `.ci/run` on a clean clone of commit d7164a7, which runs `signoff run` on all seven configurations side by side, unless a row names another run. It ended `SIGNOFF PASS` for analog, bias, clockguard, comparator, core and excitation and `SIGNOFF OPEN tutis`, with error_margin the only row open. The `.ci/run` of bb29663, the same design, ended alike with every figure the same, and that of 2f949c6 ended alike with every figure of the datasheet the same. doc/datasheet.md holds the same rows with every worst figure and its corner, generated by `make datasheet` from the build of 2f949c6's run. The source column says what was simulated. Extracted layout means the extraction of every drawn leaf (tutis_core with its fingers merged, the comparator, the excitation, the bias and the clock guard), joined by circuits/tutis_analog.spice with the macro's routes as their extracted loads. Schematic means transistors with junction areas. The gain, stability, slew and supply benches instantiate the amplifier and the feedback network, which lie inside the drawn core, so they stay schematic figures without wire loads, and the extracted core's loop is the row of signoff/core.toml. Model figures come from the Python model (model/), with parameters from block simulations that the bench runs at the same corner on the extracted leaves, and the noise figure is an estimate from `.noise`.

| figure | limit | result | corners | source | bench |
|---|---|---|---|---|---|
| conversion error at 2 pF | at most 0.2% FS | 0.036% FS at tt, 0.036 to 0.060% FS over the four corners | every corner | extracted layout | convert |
| code at 2 pF (ideal) | | 1026.5 (1025.75) at tt, 1202 (1200.57) at ss_hot, 1099.5 (1098.31) at ss_cold, 961 (960.15) at ff_hot | every corner | extracted layout | convert |
| wake-up, enable to the first good conversion | at most 10 us | 7.05 us | every corner | extracted layout | convert |
| active power at 1.8 V, tutis_analog's vdda pin over one conversion | at most 0.75 mW | 0.670 mW, without the reference pins or the logic's own supply, which was not measured | tt | extracted layout | convert |
| integral nonlinearity over 0.5, 2 and 3.5 pF | at most 0.1% FS | 0.012% FS (codes 257, 1026.5, 1796.5) | tt | extracted layout | linearity |
| power-down current, clock running | at most 5 uA | 0.70 uA, plus 0.32 uA between the reference taps | ff_hot | extracted layout | powerdown |
| noise at 2 pF, estimate | at most 2 fF rms | 0.73 fF at tt, 0.70 to 0.73 fF over the corners | every corner | model | model |
| conversion error at 0.5 and 3.5 pF | at most 0.2% FS | 0.066% FS at tt, at most 0.083% FS (ss_cold) | every corner | model | model |
| model code against one transistor conversion of 2 pF | at most 0.1% FS | 0% FS at tt, ss_cold and ff_hot; 0.021% FS at ss_hot (1202 against 1201.5) | every corner | model against extracted layout | agreement |
| conversion error at 2 pF with mismatch | at most 0.2% FS | 0.060 to 0.138% FS (sample 6 the worst) | 12 samples at tt | model | mismatch |
| loop phase margin of the drawn core, integrating and in reset | at least 45 deg | 66.2 deg at worst (ss_cold) | every corner | extracted layout | core_loop |
| amplifier open-loop DC gain | at least 75 dB | 93.9 dB at ss_hot, 101.2 dB at ss_cold | ss_hot, ss_cold | schematic | gain |
| integrator loop phase margin | at least 45 deg | 66.6 deg at worst (ff_hot, in reset) | every corner | schematic | stability |
| amplifier noise at the input, 100 kHz | at most 15 nV/rtHz | 9.4 to 11.9 nV/rtHz | every corner | schematic | stability |
| amplifier slew rate | at least 5 V/us | 5.55 V/us at worst (ss_cold) | every corner | schematic | slew |
| amplifier power-down current | at most 1.5 uA | 0.49 uA | ff_hot | schematic | supply |
| bias start-up to 95% | at most 5 us | 1.04 us at worst (ss_hot) | every corner | extracted layout | startup |
| steering switch on-resistance | at most 8 kohm | 4.6 kohm | ss_cold, ff_hot | schematic | switches |
| excitation switch on-resistance | at most 2 kohm | 0.84 kohm | ss_cold, ff_hot | extracted layout | switches |
| comparator decisions at +-50 uV about its own threshold | 12 of 12 | 12 | every corner | extracted layout | comparator |
| logic testbench failures, unknowns after reset | 0 | 0, 0 | | Icarus | logic |
| worst error left by the fine dwell | at most 0.5 code | 0.427 code | | Icarus | logic |
| logic routing and antenna violations | 0 | 0 | | OpenROAD | flow |
| logic worst setup or hold slack, 5% derate | at least 0 ns | 0.264 ns slow, 0.226 ns fast | slow and fast Liberty | OpenROAD | flow |
| DRC (KLayout and Magic), LVS | 0 errors, match | 0 errors, match for the core, every leaf and the macro | | layout | the kind-analog configurations |

The rows below belong to the differential mode, the ratio modes, the clock guard and the margins.

| figure | limit | result | corners | source | bench |
|---|---|---|---|---|---|
| net charge of one connection, fine and coarse paths | at most 0.1 and 0.2 fC | at most 0.012 fC fine (tt) and 0.045 fC coarse (ff_hot) | every corner | extracted layout | model (its model_switch.sp deck) |
| conversion error at 2 pF with mismatch, held to 0.15% FS | at most 0.15% FS | 0.138% FS (sample 6) | 12 samples at tt | model | mismatch |
| conversion error at 2 pF, held to 0.05% FS | at most 0.05% FS | 0.036 (tt), 0.044 (ff_hot), 0.054 (ss_cold) and 0.060% FS (ss_hot), missed at ss_cold and ss_hot | every corner | extracted layout | convert |
| differential conversion, (Ca, Cb) = (1, 3) pF | at most 0.2% FS | 0.036% FS (code -1026.5) | tt | extracted layout | convert_diff |
| differential conversion, Ca = Cb = 2 pF | within 1 code of 0 | 0 | tt | extracted layout | convert_common |
| differential error at (3, 1) and (1, 3) pF | at most 0.2% FS | 0.033 to 0.051% FS | every corner | model | model |
| differential code at Ca = Cb, 0.5 to 4 pF | within 1 code of 0 | 0 | every corner | model | model |
| differential noise at Ca = Cb = 4 pF, estimate | at most 2 fF rms | 0.75 to 0.95 fF | every corner | model | model |
| ratio of 3 pF over a 2 pF reference, one numerator over one denominator | within 0.1% of 1.5 | 1.5001 (codes 1540 and 1026.5), 0.008% | tt | extracted layout | convert_ratio |
| ratio drift, a / Cref at (3, 2) pF and (a - b) / (a + b) at (2.5, 1.5) pF, -40 and 125 C against 27 C | at most 2 ppm/K | 1.02 ppm/K | tt | model | model |
| ratio against Ca / Cref and (Ca - Cb) / (Ca + Cb), the same pairs | within 2e-4 | 4.1e-5 (ss_cold) to 1.1e-4 (ss_hot) | every corner | model | model |
| clock guard trip after the last edge, the later of stopped high and stopped low | at most 200 ns | 128.9 ns at tt, at most 175.9 ns (ss_cold) | every corner | extracted layout | clockguard |
| clock guard trip after the last edge, the earlier of stopped high and stopped low | at least 80 ns | 128.6 ns at tt, at least 97.2 ns (ff_hot) | every corner | extracted layout | clockguard |
| clock guard trips with a running clock at 40% and 60% duty | 0 | 0 | every corner | extracted layout | clockguard |
| clock guard power-down current | at most 0.2 uA | 1.1 nA at worst (ff_hot) | every corner | extracted layout | clockguard |
| clock held 2 us in a conversion: err of that conversion, of the next, error of the next | 1, 0, at most 0.2% FS | 1, 0, 0.037% FS | tt | extracted layout | convert_stop |

The margin row of 0.05% FS at 2 pF (error_margin, with the stretch row error_stretch on the same figure) is missed at ss_hot and ss_cold, each by one output step: 1202 against the 1201.5 that would meet it at ss_hot, and 1099.5 against 1099 at ss_cold. With only the core drawn, ss_hot read 1201.5 (`.ci/run` of a023d89); the model reads 1201.5 there with the extracted leaves' parameters. At ss_cold the model gives 0.051% FS, 0.77 code of it from the amplifier's finite gain-bandwidth, but a trial with 20% less Miller capacitance cut that term to 0.62 code and left the transistor code at 1099.5 (doc/failures.md, Stretch error at 2 pF still missed at ss_cold). The row stays in `signoff/pending` after three attempts. The stretch noise row of 1 fF is met at every corner. doc/model.md gives the model's terms at each corner.

The run took 3837 s on this 8-core machine, and its processes used 394 minutes of processor time (as `.ci/run` prints it), which eight cores cannot do in less than 49 minutes. Eighteen of its simulations are whole conversions with every leaf extracted: four in the convert bench, four in agreement, three in linearity, six in the modes' rows and one on the whole extracted macro. Each takes about 9 minutes on one thread alone (545 s of analysis for the convert bench at tt) and 19 to 26 minutes beside the others. signoff starts the project's own rows only once every bench of the locked rows has started, so the modes' conversions started after 33 minutes and ran to the end (convert_ratio 24 minutes), and the configurations of the leaves, the core and the macro run at a lower priority (nice 5), so that this chain goes first. Moving the modes' conversions to signoff/analog.toml, where they start at once, left CI at 3844 s (`.ci/run` of 456a2d9, 450 minutes of processor time) and stretched every conversion to 34 to 53 minutes, two of them within 7 minutes of their time-out, so they stayed in signoff/tutis.toml. The `.ci/run` of bb29663 took 3612 s and 373 minutes of processor time, with `make stretch` running beside its last 15 minutes. That of 2f949c6 took 3236 s and 334 minutes, and that of 7ec1de4 3100 s and 314 minutes. CI therefore misses its aim of 30 minutes, and the figure stays in `signoff/pending` (convert_runtime).

### Scale over temperature

The code follows the coarse path's res_high_po resistor, and the ratio divides it out. The transistor codes at -40 and 125 C come from `signoff sim signoff/tutis.toml convert --corner tt --at temp=-40,125` on commit d7164a7, and the one at 27 C from the convert bench of its CI run (extracted layout, every leaf drawn). The model's figures come from its bench at tt in the same CI run, which repeats the block simulations at -40 and 125 C. Its codes and ratios are mean codes, without the estimator's residue.

| figure | -40 C | 27 C | 125 C | drift |
|---|---|---|---|---|
| one res_high_po_0p35 unit of 200 um (kit model) | 194.3 kohm | 200.0 kohm | 212.2 kohm | |
| Rc of the drawn paths (extracted layout) | 1.557 Mohm | 1.603 Mohm | 1.702 Mohm | |
| code at 2 pF (extracted layout) | 997 | 1026.5 | 1090 | 549 ppm/K from -40 to 125 C |
| mean code at 3 pF beside a 2 pF reference (model) | 1495.51 | 1539.78 | 1634.66 | 429 and 629 ppm/K from 27 C |
| a / Cref at (3, 2) pF (model) | 1.49994 | 1.49994 | 1.49994 | -0.01 and -0.03 ppm/K |
| (a - b) / (a + b) at (2.5, 1.5) pF (model) | 0.249983 | 0.249973 | 0.249998 | -0.55 and 1.02 ppm/K |

The kit's MIM model has no temperature coefficient, so the sensors, the reference and the feedback capacitor hold their values in these runs. In silicon the reference's own drift, about 30 ppm/K for a C0G part, adds to the ratio's, and so does that of the sensor head.

### Runs outside CI

The first three rows below were run on the present design, with every leaf drawn (the third on commit bb29663, with the same codes as on the drawn core alone), and the others on the drawn core and drivers before the make-before-break switch rows, the clock guard and the second electrode. None of the others has been repeated since.

| run | result | source | command |
|---|---|---|---|
| clock guard at the fastest crossing, ff, -40 C, 1.98 V, resistors and capacitors low | trip 94.9 ns stopped high and 95.2 ns stopped low, release 4.3 ns, no false trip at 40% and 60% duty | extracted layout | `make guard-fastest` |
| clock guard at the five crossings of the runs above | trip 109.6 to 175.0 ns (ff_cold_1v62 the slowest), no false trip | extracted layout | `signoff sim sweeps/sweeps.toml clockguard --corner ss_cold_plow,ss_hot_plow,ff_hot_1v62,ff_cold_1v62,ff_hot_phigh` |
| one high phase in the coarse phase at tt stretched to 300 ns, and one stretched by 20 ns to 70 ns | 300 ns: err 1 on that conversion (code 1021), the next 1026.5 with err 0 (0.036% FS). 20 ns: 1025 with err 0 (0.037% FS against 1025.8), the next 1026.5, so -0.075 code a nanosecond of stretch | extracted layout | `make stretch` |
| crossings of the operating ranges, each block's shortest benches | every row that holds there met, see doc/crossings.md | schematic, core_loop extracted | `make crossings` |
| 4 pF at ss_hot | code 2403.5 against 2401.4, 0.089% FS, ovr low | extracted layout | `make overrange` |
| second conversion at ss_cold after enable | 1099.5 and 1099.5 | extracted layout | `make second-conversion` |
| vdump 3 mV from vcm at tt | 1027 at -3 mV, 1026.5 at +3 mV, 1026.5 with none | extracted layout | `make vdump-offset` |
| conversions at ff, 1.62 V, 125 C and ss, 1.62 V, 125 C, resistors and capacitors low | 0.047 and 0.061% FS | extracted layout | signoff sim of sweeps/sweeps.toml, convert |
| seeded noise check of the model | half results spread 3.48 fine units against 3.08 predicted, ratio 1.13 within 30% (doc/noise_check.md) | schematic and model | `make noise-check` |

For the vdump run the model's dwell gives both halves the same seven connections of a fine path at 2 pF, so it predicts no shift from vdump, and the transistor codes move by one output step (0.5 code) at -3 mV.

## Drawn core

The integrator and the charge generator are drawn together as tutis_core by layout/tutis_core.py, a gdstk script that writes build/gds/tutis_core.gds. Transistors, poly resistors and taps are drawn by functions of the script, and the MIM units come from Magic's sky130 generator, which the script runs in batch into build/cells/. Every device is placed and wired by coordinates computed in the script. The amplifier's device sizes are one table at the top of the script, and its rows are a list of names beside it. The drawn amplifier is the netlist sized for 10 nV/rtHz at the input, with folding sinks whose source resistors are sixteen strips each and 8.4 pF of Miller capacitance.

The floorplan follows the signal from left to right.

| region | contents |
|---|---|
| resistor array | 272 res_high_po_0p35 units of 200 um in one row direction, the 16 coarse units spread evenly among the 256 fine ones, two dummies at each end tied to vssa, series links by metal jumpers |
| left trunks | one vertical third-metal line a net, for every net but the four below, with the four path ends between the two tap trunks |
| switch rows | drivers of the four steering pairs (input inverter, the two NAND gates of the overlapping phases, the PMOS gates' inverters and the delay inverters) and of the reset switch, the PMOS and NMOS transmission gates with each path's dump transistors first, the T reset switch and its 8 kohm resistor; tracks sorted by phase behind the body's track |
| amplifier rows | input pair as a common-centroid quad (ABBA over BAAB) with dummies, folding sinks interdigitated ABBA over BAAB in islands (their sources are degenerated separately) and top mirror interdigitated on one diffusion, each with dummies, bias, output and power-down devices, bias and nulling resistors, and a row of the two sinks' 32 source resistor strips, interleaved |
| right trunks | sum, zp, zn and out |
| capacitors | feedback array of 2 by 3 units in a ring of 14 dummies, top plates on sum and bottom plates on out, and the two Miller capacitors above it |

Each steering pair is driven make-before-break at both edges. At connect the summing transistor closes before the dump transistor opens, and at release the dump transistor closes before the summing one opens, with an overlap held by a delayed copy of each phase (about 0.25 ns on the schematic). Every gate line therefore moves while the same switch holds the path end, and the channel and overlap charge that it draws at one edge returns to the same side at the other. The drive that it replaced broke before it made at connect and made before it broke at release, and left 0.3 to 0.9 fC a connection on the schematic. The cancellation also needs the lines that move in mid-transition (the PMOS gates and the delayed copies) to couple equally to the path end, so the path ends' trunks run between the two tap trunks, away from every clocked trunk, and each path's dump transistors are drawn ahead of its summing ones. With the summing PMOS first in its row, that one transistor's gate coupled 1.7 fF to its path end and the coarse path put -1.0 fC on the summing node a connection. The same mirror image needs each pair's own phase lines apart from each other: drawn in device order, the gs and gd tracks of a pair ran beside each other over the core's width (41 to 50 fF), and a fine connection left 0.10 fC at tt. The driver and transmission-gate rows therefore sort their tracks by phase, so that each track runs beside the same phase of another pair, with the row's body track between the devices and the sorted tracks (doc/failures.md, Switch charge from the phase tracks beside each other). Every PMOS of the drivers is 0.18 um long, because a 0.15 um one leaks 224 nA/um at ff and 125 C.

Each row has second-metal tracks above and below its devices, one a net, and every terminal reaches its track on first metal. The tracks run to the trunks beside the rows. The switch rows are flush with the right trunks, so the summing node runs only in the channel between the two transmission-gate rows, the short sum trunk and a fourth-metal run to the top plates. The gates of the transmission gates face the other channels, so no clocked line (rst, cp, cn, fp, fn or their buffered phases) runs beside the summing node, and the lines that cross it do so at right angles on another metal. In the extraction the summing node couples at most 0.04 fF to any steering phase, and 1.2 fF in all to the reset switch's buffered gate lines, which move only at reset (0.5 fF before the switch rows' tracks were sorted). Every row has a substrate or well tap along both edges, and fingers are split so that no diffusion is more than 13 um tall.

`make layout` builds the GDS and must run before `signoff run signoff/core.toml` (`make signoff-core` does both). `make extracted` then runs `signoff extract` and writes build/extracted/tutis_core_merged.spice, in which layout/merge_fingers.py has joined the parallel fingers of Magic's netlist into multi-finger devices and kept every wiring capacitor, and signoff/tutis.toml simulates that netlist as tutis_core's extraction. It halves the time of a whole conversion and moved the code at tt by nothing at the printed resolution. `make layout-plot` redraws doc/tutis_core_layout.png.

| figure | result |
|---|---|
| size | 618.7 x 409.6 um (253,420 um2) |
| DRC, KLayout and Magic's full rules | 0 errors |
| LVS, netgen | match |
| `signoff extract` | 3.6 s |
| extracted devices | 410 MOSFETs (10 of them shorted dummies), 314 resistors (4 dummies), 22 MIM units (14 dummies) |
| extracted wiring capacitors | 2,415 |
| summing node to ground and other nets, out excluded | 145 fF, 53 fF of it to the tail through the input pair's gate bar |

Magic reports the metal3 to metal4 overlap of each MIM unit as a wiring capacitor between its plates, 72 fF for a 28.57 um unit, besides the device itself. The extracted netlist therefore carries 448 fF between sum and out on top of the 9.9 pF feedback capacitor, and about 180 fF across each 45.5 um Miller capacitor. In silicon the capm top plate lies between the two metals, so the extracted netlist overstates each of these capacitors by about 4.5%.

The core's loop cannot be broken once drawn, so the core_loop bench drives the excitation electrode of two copies of the core that differ in sensor and output load, solves the admittances of the core at sum and out from their closed-loop responses, and takes the loop gain as the return ratio of the amplifier's transconductance. On the schematic it reads 1 to 1.5 deg above the stability bench's broken loop at every corner.

## Drawn macro

tutis_analog is drawn by layout/tutis_analog.py, which places the five drawn leaves and wires them to the macro's pins by coordinates, with no router. Every leaf has its own gdstk script in layout/ and its own configuration of kind analog, and all the scripts build their devices, rows, second-metal tracks and third-metal trunks with the functions of layout/rows.py. The core sits at the origin, and the other leaves fill the two corners that it leaves free. The clock guard and the bias lie above the resistor array, where the guard's gated lines reach the core's path inputs at the far end of its static trunks, and the comparator and the excitation lie above the feedback array, beside the core's output. The routes run on fourth metal, the long lines on third metal in a channel along the top, and a vdda ring inside a vssa ring on fifth metal feeds every leaf through its own straps. The script checks its own wiring for shapes of two nets closer than their spacing and for routes that touch a leaf's metal away from its ports, and fails if it finds any.

| leaf | size | drawing | own row, at every corner |
|---|---|---|---|
| tutis_core | 618.7 x 409.6 um | see Drawn core | closed-loop phase margin |
| tutis_comparator | 80.2 x 187.2 um | the stages from the input pair upward, with the inputs' trunks next to the rows and the clocked nets' at the far end beside the MIM units; the input pair as a common-centroid quad (ABBA over BAAB) with dummies; the latch with its own trunks on each side and mirrored halves | decisions at +-50 uV about its own threshold, which the bench finds first by bisection; the drawing moves the threshold by 0.33 to 0.75 mV (ss_cold) |
| tutis_excitation | 93.0 x 57.1 um | one electrode drawn once and placed twice, mirrored, so exc and exc_b see the same switches; each vexc switch in its own n-well tied to vexc inside a p+ ring tied to vssa | settling of both electrodes on 24 pF to 10 uV, at most 291 ns (ss_cold) |
| tutis_bias | 112.6 x 112.8 um | the output mirrors and the beta multiplier's NMOS pair as one diffusion of ten units on a common centroid, with dummies; the multiplier's PMOS in a well at its source beside its diode, with dummies; the start-up device beside them | start-up, at most 1.04 us (ss_hot) |
| tutis_clockguard | 105.0 x 136.7 um | one timer drawn once and placed twice, mirrored, each with eight 100 um poly units and an 11 um MIM unit; the logic rows between them | trip time, 97.4 (ff_hot) to 175.9 ns (ss_cold) |

The leaves' rows come from `signoff run` of signoff/comparator.toml, excitation.toml, bias.toml and clockguard.toml on the extracted leaves, in the `.ci/run` of d7164a7. signoff/tutis.toml simulates every leaf from its extraction, and the wire loads in circuits/tutis_analog.spice are the macro's own routes as its extraction gives them (`make route-loads`, which takes each net's capacitance in the extracted macro less that of the leaf ports it joins in the leaves' own extractions). The netlist for LVS is the same file without those loads, written by `make layout`.

### Pin map

| edge | pins, in order | layer |
|---|---|---|
| left | vtp, vtn, vdump, vcm (beside the resistor array, 60 to 130 um from the bottom), vexc (200 um), vdda (400 um) | met4 |
| bottom | sense, vssa, exc, vssa, exc_b, vssa, with vssa also left of sense | met3 (sense), met4, met5 (vssa, on the ring) |
| top | cn, clk_lost, cp, fp, fn (above the guard), rst, en, clk, cmp, exc_hi, exc_b_hi | met4 |

The clocked pins lie on the top edge, away from the sensor's. The sense pin joins the core's summing node by a fourth-metal jog below the core's own summing-node run and a third-metal run beside the feedback array's dummy ring, away from the switch rows' gate lines. The LEF abstract, build/lef/tutis_analog.lef, is written by Magic from the drawn macro in `make layout` (layout/tutis_analog_lef.tcl), with every pin on its own metal and the rest of the metal as obstructions.

| figure | result | run |
|---|---|---|
| outline | 656.5 x 442.5 um, 0.2905 mm2 (budget 0.30 mm2) | layout script, LVS area figure |
| DRC, KLayout and Magic's full rules | 0 errors | `signoff run signoff/analog.toml` |
| LVS, netgen | match | same |
| LEF against the layout | 3 of 3 items pass | same |
| sense route, pin to the core's summing node | 7.3 fF, at most 0.020 fF to any net but a supply or reference (budget 30 fF and 0.05 fF to a clocked line) | `make route-loads`, extracted macro |
| out route, core to comparator | 10.2 fF (budget 50 fF) | same |
| gated path lines, guard to core | 54 to 70 fF each, 31 fF between neighbours | same |
| conversion of 2 pF on the whole extracted macro, tt | code 1026.5 against 1025.75, 0.036% FS (limit 0.2% FS) | `.ci/run` of d7164a7, signoff/analog.toml |

signoff/analog.toml judges one conversion of 2 pF at tt on the whole extracted macro, with its fingers merged as for the core, because the macro's routes are capacitance that does not move with the corner. The other corners are judged in signoff/tutis.toml with every leaf extracted and the routes as their extracted loads. Its planted fault, tests/faults/out_to_inn.patch, lands the core's output on the comparator's inn trunk in the drawing script, and LVS must fail.

## Logic flow

The sequencer, counter and ratio stage go through the stock OpenROAD-flow-scripts flow of the sky130hd platform (`$FLOW_HOME`), driven by flow/run.sh with the design's config.mk and SDC beside it. Every run starts from the RTL in build/flow/ and goes through synthesis in Yosys with its built-in read_slang frontend, floorplan, placement, clock tree, timing repair at the slow and fast corners, routing, and the final report with the platform's OpenRCX extraction. OpenSTA then times the routed netlist with those parasitics once for each corner, with only that corner's Liberty loaded and a 5% derate early and late on cells and nets. The recovery and removal checks of the asynchronous reset count with setup and hold. flow/figures.py reads the detailed router's violation count and DRC report, the last check_antennas result and the two timing reports, and prints violations, slack_slow_ns and slack_fast_ns. A missing or unreadable report, a warning from the timer or a failed step stops the bench with no figure.

    make flow

| item | setting |
|---|---|
| clock | clk, 100 ns |
| slow corner | sky130_fd_sc_hd__ss_100C_1v60 |
| fast corner | sky130_fd_sc_hd__ff_n40C_1v95 |
| cmp | 25 ns after the falling edge at most, 1 ns at least |
| en, rst_n, diff, ratiometric, clk_lost | 20 ns after the rising edge at most, 1 ns at least |
| outputs | 20 ns before the rising edge, 10 fF each |
| uncertainty | 0.2 ns setup, 0.05 ns hold |
| repair margins | 0.1 ns setup and hold |
| floorplan | 35% utilisation, 4 um core margin |

The port budgets count from the clk pin, not from the clock's arrival at the registers, because the comparator that drives cmp is clocked from the same pin. The flow therefore repairs timing in its own clock-tree step and does not read the SDC again after the tree. Both corners use the one extraction that the platform's rules give, because the flow carries no rules for minimum and maximum wire RC. The flow's own `make lvs` is left out because it fails as installed. KLayout stops with a pin count mismatch (6 expected, got 7) while it reads the platform's cell CDL, which the flow appends to the design's netlist, before anything is compared, so the logic has no LVS.

The figures below come from `signoff sim signoff/tutis.toml flow` on this machine, with the ratio stage and its divider in the logic.

| figure | result |
|---|---|
| cells, without taps and fill | 4,385, of them 340 flip-flops |
| die | 328.6 x 328.6 um, 39% utilisation |
| detailed routing | 0 violations after 5 iterations |
| check_antennas | 0 violating nets |
| slow corner, setup and hold slack | 23.965 ns, 0.264 ns |
| fast corner, setup and hold slack | 24.637 ns, 0.226 ns |
| run time | 8 min 1 s on two threads |

The flow's `make drc`, KLayout with the platform's deck, found no violation in the same GDS in one run outside the bench.

## Building and testing

The project needs ngspice 45 with d_cosim and its Icarus shim, Icarus Verilog, GNU make, Magic, netgen and KLayout, Yosys, OpenROAD and OpenSTA with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy, scipy, pytest, gdstk and matplotlib, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. Only the last line of a `signoff run`, SIGNOFF PASS, counts as signed off. Until every row of the specification is met, the run ends in SIGNOFF OPEN or FAIL, and the items still open are listed in `signoff/pending`.

Draw the core and extract it, then convert a 2 pF sensor at the typical corner and print the code and its error:

    make extracted
    make convert

Check the noise model against whole conversions with a seeded noise source at the amplifier input (outside CI, about 45 minutes with two runs in parallel). The result is recorded in doc/noise_check.md:

    make noise-check

Run the tests (measurement and report readers, logic testbench and reset test). The logic testbench drives the sequencer and counter with a behavioural integrator, comparator and clock guard. It sweeps the sensor across one coarse unit at 0.5, 2, 3.5 and 4 pF, and converts near 0 pF, with comparator offset, past the range and across a power-down. It also converts differential pairs from (4, 0) to (0, 4) pF and past the range in both directions, toggles diff at every cycle, and stops the clock for 2 us in the coarse phase, the dwell, the reset and the last cycle of each half. It converts in every ratio mode, changes ratiometric and diff at every cycle, opens the reference, sets it below 256 codes, overranges it, stops the clock in a denominator and steps the reference by 10%. It checks quotients of 2, 3.99 and past 4, and a gap sensor that moves at every conversion. A reference model in the testbench checks every word, its latency and the electrode that stepped:

    make test

Build the datasheet, doc/datasheet.md, and its plots from the last `signoff run` of every configuration. It reads their figures, the model bench's sweep over 0 to 4 pF at each corner, the convert bench's waveforms at tt and the GDS of `make layout`. The target starts no simulation and fails if any of these files is missing, and the generated file must not be edited by hand:

    make datasheet

`.ci/run` installs the Python packages, builds the logic, runs the tests, draws every block and the macro with its LEF abstract, extracts the core and the macro, runs `signoff run` on every configuration in `signoff/` side by side (each writes its own build/signoff/NAME/ and its log to build/ci/), with every configuration but signoff/tutis.toml at a lower priority (nice 5), because its whole conversions are the longest chain. It prints the logs and builds the datasheet from those runs. At the end it prints `signoff/pending`, its own time and the processor time of every process that it ran. The committed doc/datasheet.md and its plots come from such a run. The runs outside CI (`make crossings`, `make overrange`, `make second-conversion` and `make vdump-offset`) use sweeps/sweeps.toml, and `make noise-check` the model bench of signoff/tutis.toml. All of them need the extraction.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block |
| layout/ | the drawing scripts of the leaves and the macro, their shared row module, the macro's LEF script, the layout plot, the finger merge of the extractions and the route loads |
| rtl/ | sequencer, counter, ratio stage and their top, tutis_logic |
| flow/ | the OpenROAD flow of the logic, its SDC, the timing script and the report reader |
| benches/ | ngspice testbenches and the Python measurements that read their waveforms |
| model/ | Python model of errors and noise |
| datasheet/ | the generator of doc/datasheet.md and its plots |
| design/ | gm/ID table generator and the sizing scripts |
| tests/ | pytest tests, the Icarus testbenches in tests/logic/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations (the converter, the core, each leaf and the macro), the locked limits and the pending list |
| sweeps/ | the configuration of the runs kept outside CI |
| doc/ | the generated datasheet and its plots, design review table, record of design failures, the model, the crossings and the noise check |
