# Model of errors and noise

The model is the Python package `model/`. Its functions follow the conversion's equations: `model/conversion.py` holds the ideal code and the error terms, `model/converter.py` puts them together into the code of one conversion, `model/noise.py` holds the noise terms, and `model/dwell.py` a behavioural model of one half (coarse balance and the bang-bang fine dwell). The model takes no parameter from a table. Three command benches, `model`, `agreement` and `mismatch`, simulate the blocks on transistors at the corner or sample that signoff gives them, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and feed the model with what they measure. Only physical constants, the bench's levels (Vexc 0.9 V, Vtap 0.45 V, 2 pF and 20 pF of cable on each electrode) and the sequencer's timing are typed in.

The noise figure is an estimate from `.noise`. ngspice has no periodic noise analysis, and its devices are silent in a transient, so the spectra of the blocks are weighted with the conversion's own sampling as described below.

## Block simulations

| deck | block and state | figures |
|---|---|---|
| `benches/model_ac.sp` | tutis_core with the amplifier off, summing node held at vcm, one path steered at a time | Rc and Rf of each tap with its switch |
| | tutis_core integrating, Cx 2 pF, paths at vdump | gain from vcm to out at 5 kHz (1 + Csum/Cf), loop lag from the phase at 200 kHz, output and input-referred noise |
| | tutis_comparator, latch held in reset | preamplifier gain, lag from the phase at 1 MHz, noise at the latch inputs |
| | tutis_core with the amplifier off, out driven, sum held | Cf with the wiring between sum and out |
| `benches/model_reset.sp` | tutis_core in reset, Cx 2 pF | noise of (1 + Csum/Cf) v_sum - v_out |
| `benches/model_dc.sp` | tutis_core in reset, then integrating | summing-node offset Vos, loop gain and lag, Cf |
| | tutis_core as above | the four path resistances |
| `benches/model_cmp.sp` | tutis_comparator, clock running | input offset by a 16-step bisection over +-8 mV, one transient of two decisions a step |
| `benches/model_swing.sp` | tutis_core integrating, the summing node servoed by a bench source so that the output follows a swept level | summing node against the output from 0.15 to 1.05 V |
| | tutis_core with reset open and the amplifier off, summing node held at vcm, output driven from 0.15 to 1.05 V | current into the summing node against the output |
| `benches/model_switch.sp` | tutis_core with both taps at vcm, summing node held at vcm, each of cp, cn, fp and fn on for 20 ns in turn, in windows of 50 ns, at a 10 ps step | net charge that one connection of each path puts on the summing node, less that of a quiet window as long |
| `benches/model_exchange.sp` | two tutis_core copies with one fine path steered for 100 ns, at a 0.1 ns step | charge that the connection takes from a summing node 50 mV above vdump |
| `benches/model_temperature.sp` | one res_high_po_0p35 unit of 200 um with 0.1 V across it | its resistance at the header's temperature |

tutis_core is the drawn core's extraction wherever signoff/tutis.toml gives it, so Cf, the paths and the connection charge are the drawn ones. Every tutis_core and tutis_comparator copy has its own tutis_bias. Bias noise therefore reaches the spectra, while the references are noiseless bench sources.

## Noise estimate

The input-referred density of the integrating loop is split into a white floor, its median from 0.5 to 2 MHz, and a flicker excess below 0.5 MHz. At each frequency the white share (floor squared over density squared) goes into the white terms, and the rest into the flicker term. The comparator's input-referred density is split in the same way.

| term | printed as | how it is built |
|---|---|---|
| reset release | `noise_reset_ff` | Cf times the rms of (1 + Csum/Cf) v_sum - v_out in reset, white share, per half |
| flicker | `noise_flicker_ff` | excess density weighted by the sample times of both halves (below) |
| decisions | `noise_decision_ff` | Cf times the integrating output noise through the preamplifier's shape, divided by the estimator's averaging gain, per half |
| comparator | `noise_comparator_ff` | Cf times the comparator's input-referred noise, with the same gain, per half |
| resistor currents | `noise_resistor_ff` | sqrt(2kT t_on / R) of the coarse path over its coarse cycles and of a fine path over the 64 dwell cycles, per half |
| quantisation | `noise_quantisation_ff` | rms code error of the estimator, with the code's half-code step, over 64 charges across one coarse unit |

The halves are independent for white noise and the code is their mean, so every white term of a half is divided by sqrt(2). Quantisation is not, because both halves see the same residue. Charge becomes capacitance by dividing by Vexc (1 fC is 1.11 fF). `noise_ff` is the root sum of squares of the six terms.

The reset resistor's kT Cf is inside the reset term, because the kit's poly resistors and the switch make their thermal noise in `.noise` (an 8 kohm res_high_po on 1 pF gives 0.99 of kT/C at tt). It is not added a second time. `reset_ktc_ff` prints its share for comparison.

Within a half the island keeps Csum e(release) and the dwell balances at (Csum + Cf) e(t) over the estimator's window, so the half reads Csum (e(release) - mean e(t)) - Cf mean e(t). The second half enters 250 cycles later with the other sign, and the code is the mean of the two. The power weight of the input-referred density is therefore

    |Csum (1 - W) - Cf W|^2 sin^2(pi f 250 Tclk),  W = mean over the window of exp(-j 2 pi f (t_k - t_release))

and the comparator's threshold noise has the weight |Cf W|^2 sin^2(pi f 250 Tclk). Offset and slow flicker cancel, and the band from about 6 to 400 kHz is read at its real weight. The window times come from the behavioural model at 2 pF.

### Averaging gain of the estimator

The half's result is the mean of the running count over the last 12 dwell cycles. `model/dwell.py` simulates the half with the output lagging the charge by the loop's lag plus the preamplifier's, both measured, a decision at each falling edge, and the sequencer's timing, including coarse stopping one edge after the edge that registers the flip. The averaging gain is the decision noise over the spread that it leaves in the result, found at the measured noise level with 512 seeded trials (16 charges across one coarse unit, 32 draws each), because the bang-bang loop is not linear. It is about 2.4 to 2.7 at 1.2 to 1.9 fine units of decision noise. `noise_midpoint_ff` prints the total with the midpoint of the extremes over the last six cycles, the estimator that the logic used first.

## Noise results

Model figures from the `model` bench at each corner in the `.ci/run` of commit d7164a7, with block simulations of every leaf extracted.

| figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| noise, fF rms (row `noise`, at most 2) | 0.73 | 0.70 | 0.71 | 0.73 |
| reset release | 0.29 | 0.31 | 0.25 | 0.36 |
| flicker | 0.11 | 0.13 | 0.12 | 0.11 |
| decisions | 0.34 | 0.35 | 0.32 | 0.40 |
| comparator | 0.22 | 0.24 | 0.22 | 0.23 |
| resistor currents | 0.15 | 0.17 | 0.13 | 0.17 |
| quantisation | 0.49 | 0.42 | 0.51 | 0.39 |
| noise with the midpoint estimator | 0.84 | 0.89 | 0.84 | 0.91 |
| reset resistor's kT Cf, inside the reset term | 0.16 | 0.20 | 0.15 | 0.18 |
| amplifier input-referred white floor, nV/rtHz | 8.97 | 10.9 | 8.34 | 10.7 |
| Cf, pF | 10.35 | 11.56 | 11.56 | 9.21 |
| Csum, pF | 22.1 | 22.1 | 22.1 | 22.1 |
| loop lag and preamplifier lag, ns | 33.3, 26.4 | 37.7, 32.1 | 40.8, 34.6 | 29.9, 18.7 |
| averaging gain | 1.67 | 1.95 | 1.53 | 2.03 |

The stretch row of 1 fF is met at every corner. Cf includes the 0.45 pF that Magic reports between the plates of the feedback units (README, Drawn core). With the amplifier's input noise at 9 to 11 nV/rtHz, quantisation and the decisions now set most of the total. The estimate was checked against whole conversions at tt with a seeded source at the amplifier input (doc/noise_check.md).

## Error terms

All terms are in codes at 2 pF. One code is Vtap Tclk / (16 Rc), 1.76 fC or 1.95 fF at typical. The ideal code is 16 Cx Vexc Rc / (Vtap Tclk), with Rc the mean of the two coarse paths with their switches, and the output code is the mean of the halves with one fractional bit.

| term | function | equation |
|---|---|---|
| amplifier offset through the taps | `tap_offset_error` | ideal x a^2 / (1 - a^2), a = Vos / Vtap |
| comparator offset | `comparator_offset_error` | a Cf (Vos - Vcmp) / q |
| fine paths' capacitance | `path_exchange_error` | -dN C_x (Vos - Vdump) / (2 q) |
| coarse to fine ratio | `ratio_error` | r (16 Rc / Rf - 1) |
| finite gain-bandwidth | `bandwidth_error` | ideal / (2 pi GBW Rc Cf) |
| residue left by the estimator | `dwell.simulate` | code less charge, both halves simulated |
| finite gain over the swing | `finite_gain_error` | -ideal (s1 - s2) / (2 Vtap) |
| charge injection | `injection_error` | mean of the halves with each connection's charge in the dwell's loop, less the mean without |
| leakage | `unbalanced_charge_error` | (Q1 - Q2) / (2 q), Q the leakage while the output is away from vcm |

The summing node at vcm + Vos makes the first half's path from vtn carry (Vtap + Vos)/R and the second half's from vtp (Vtap - Vos)/R. The first order cancels in the mean of the halves, which leaves a^2. The comparator threshold needs Cf (Vos - Vcmp) less charge in one half and as much more in the other, so it cancels except where the two halves remove it with unequal unit charges. Each connection of a fine path moves its end from vdump to the summing node and takes C_x (Vos - Vdump) with it, C_x being the measured charge of one 100 ns connection per volt. Equal numbers of connections cancel, so dN is the first half's count less the second's, from the behavioural model with the sample's threshold in each half. The fine residue r of each half, 32 to 48 fine units, is weighed with the fine path's unit where the code assumes a sixteenth of the coarse one.

The summing node follows the output through the amplifier's finite gain. s1 and s2 are its mean rise, from its level with the output at vcm, while the output ramps back from vcm - Cx Vexc / Cf in the first half and from vcm + Cx Vexc / Cf in the second. A rise in the first half pushes more current into vtn, and a fall in the second draws more from vtp, so both halves count short. Each connection of a path puts a net charge on the summing node from its switches' channels and the gates' overlap. The first half removes a positive charge with cn and its positive fine cycles through fn, and the second half uses cp and fp. The dwell answers each of these charges, and a fine connection carries about half a fine unit, so the charges are put into the behavioural model's own loop as the path connects (`converter.kicks`), and the injection term is the mean of the halves with them less the mean without them. The two coarse switches inject charges of opposite sign, which add in the code, and equal fine charges cancel where the halves make the same connections. Leakage into the summing node that does not depend on the output cancels between the halves. The part that follows the output is integrated over the three cycles at the full step before coarse starts and over the ramp.

`converter.convert` adds the analog terms to the ideal code, simulates both halves at that charge with their thresholds, and returns the output code with one fractional bit. The estimator's term is what the halves leave of the shifted charge, so the terms add up to the code less the ideal code exactly. `converter.overrange` gives the overrange flag and the last coarse cycle of the slower half.

The `model` bench prints the code and its error at 0.5 and 3.5 pF (row `error_model`, the worse of the two), every term at 2 pF, and the overrange flag and last coarse cycle at 4 pF. It also writes model_sweep.csv in its run folder, with the code, its error and the noise estimate from 0 to 4 pF in steps of 0.25 pF, for the datasheet. The `agreement` bench runs the convert bench's deck with the corner's cells and the model at the same corner, and prints the difference of the two codes at 2 pF in % FS (row `model_agreement`).

The mismatch bench evaluates the same terms with `converter.error_terms` over 64 charges across one coarse unit at 2 pF, takes each at its worst, and stacks them with the same sign, because their relative signs are not known.

## Code results

Model figures from the `model` and `agreement` benches at each corner in the `.ci/run` of commit d7164a7, with block simulations of every leaf extracted. Terms are in codes at 2 pF, positive where the code reads high.

| figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| error at 0.5 and 3.5 pF, % FS (row `error_model`, at most 0.2) | 0.003, 0.066 | 0.013, 0.073 | 0.018, 0.083 | 0.002, 0.035 |
| model code at 0.5 and 3.5 pF | 256.5, 1796.5 | 300.5, 2103 | 275, 1924 | 240, 1681 |
| model code at 2 pF | 1026.5 | 1201.5 | 1099.5 | 961 |
| transistor code at 2 pF, every leaf extracted (ideal) | 1026.5 (1025.75) | 1202 (1200.57) | 1099.5 (1098.31) | 961 (960.15) |
| agreement, % FS (row `model_agreement`, at most 0.1) | 0 | 0.021 | 0 | 0 |
| finite gain-bandwidth | 0.66 | 0.72 | 0.77 | 0.61 |
| coarse to fine ratio | 0.09 | 0.15 | 0.12 | 0.07 |
| charge injection | 0 | 0 | 0 | 0 |
| fine paths' capacitance | 0 | -0.001 | 0.002 | -0.053 |
| finite gain over the swing | -0.001 | -0.004 | -0.002 | -0.039 |
| leakage | 0 | 0 | 0 | 0 |
| estimator's residue | -0.03 | -0.08 | 0.23 | 0.22 |
| offsets through the taps and the threshold | below 0.001 | below 0.001 | below 0.001 | 0.001 |
| overrange at 4 pF, last coarse cycle | no, 144 | no, 166 | no, 153 | no, 136 |
| loop gain-bandwidth, MHz | 15.0 | 12.3 | 11.4 | 18.1 |
| worst net charge of a fine and of a coarse connection, fC (rows `injection_fine`, `injection_coarse`) | 0.012, 0.034 | 0.006, 0.030 | 0.009, 0.020 | 0.011, 0.045 |

The switch deck gives at most 0.012 fC for a fine connection and 0.045 fC for a coarse one at the four corners, against 0.8 to 0.9 fC with the drive that broke before it made at connect. Those charges no longer change a connection of the behavioural dwell at 2 pF, so the injection term is 0 at every corner. The finite gain-bandwidth term is the largest: Cx's code over 2 pi GBW Rc Cf, 0.07% of the code at every corner. The leakage at the summing node is the same at every output voltage to the ten digits that ngspice prints, because the reset switch's open middle node is held at vcm, so it cancels between the halves. Coarse ends by cycle 166 at 4 pF at ss_hot, 20 cycles before it is cut at cycle 186.

## Mismatch results

Model figures from the `mismatch` bench, 12 fixed-seed samples at tt in the `.ci/run` of commit d7164a7 (rows `error_mismatch`, at most 0.2% FS, and `error_mismatch_margin`, at most 0.15% FS), with block simulations of every leaf extracted.

| figure | range over the 12 samples | sigma |
|---|---|---|
| conversion error at 2 pF, % FS | 0.060 to 0.138 | 0.023 |
| conversion error at 2 pF, codes | 1.23 to 2.82 | 0.47 |
| amplifier offset at the summing node, mV | -0.69 to 2.20 | 0.94 |
| comparator offset, mV | -5.79 to 5.39 | 3.7 |
| coarse to fine ratio error, % | 0.07 to 0.24 | 0.05 |
| connection charge C_x, fF | 388 to 418 | 12 |
| difference of connections between halves | -6 to 6 | |
| charge injection term, codes | -0.42 to 0.42 | |
| finite gain-bandwidth term, codes | 0.62 to 0.73 | |
| estimator residue, codes | -0.45 to 0.44 | |
| fine paths' capacitance term, codes | -0.25 to 1.50 | |

Each term is taken at its worst over the 64 charges and the terms are stacked, so the figure is larger than the error of any one charge. With the injection repair the fine paths' capacitance is the largest term: the drawn fine path takes about 400 fF a volt from the summing node at each connection, and the halves' fine connections differ by up to 6 at some charges. The worst sample, 6, leaves 0.138% FS, with the largest amplifier offset (2.2 mV) and fine paths' term (1.50 codes) of the twelve.


## Ratio

In the ratio modes the logic divides the codes of two single-electrode conversions. a / Cref takes a conversion of Ca on exc and one of a reference capacitor Cref on exc_b, and (a - b) / (a + b) one of Ca and one of Cb. Each conversion steps one electrode and holds the other at vssa, so its halves integrate that electrode's charge while both sensors load the summing node. `model/ratio.py` converts each electrode with `converter.convert` on the block that `differential.loaded` gives for Ca + Cb and takes its mean code. The mean code leaves out the estimator's residue (the `dwell` term) and takes the injection term averaged over 32 charges spread across one code about the conversion's own. At one charge the noiseless dwell turns a connection's charge of a few hundredths of a code into a whole decision or none, and a conversion's noise spreads that decision over the neighbouring charges as it spreads the residue, so both are quantisation that a loop averages. The ratios and their drift are judged on mean codes, and the transistor ratio of one conversion pair against the quantisation of one conversion.

Each mean code can be written k C + e, where k = 16 Vexc Rc (1 + g) / (Vtap Tclk), g holds the terms that scale with the charge and e the rest. The ratios are then

    a / Cref          = (Ca + ea / k) / (Cref + er / k)
    (a - b) / (a + b) = (Ca - Cb + (ea - eb) / k) / (Ca + Cb + (ea + eb) / k)

against the ideal Ca / Cref and (Ca - Cb) / (Ca + Cb). Rc, Vexc, Vtap and Tclk divide out, and so do the finite gain-bandwidth and the taps' offset, because both conversions of a ratio load the summing node alike. What stays is e: the coarse to fine ratio term (the fine residue, which depends on where the charge falls in a coarse unit), the switches' charge, the fine paths' exchange, the comparator's remainder, the finite gain over the swing, which does not follow the charge linearly, and leakage. The logic truncates each quotient to an LSB of 2^-13 (1.2e-4), and the model gives the exact quotient.

The model bench prints both ratios at every corner for (Ca, Cref) = (3, 2) pF and (Ca, Cb) = (2.5, 1.5) pF, their errors against the ideal ratios, and the larger error's size (row `ratio_error_model`, at most 2e-4). At tt it also runs the block decks of `blocks.run` and the pair's loop deck at -40 and 125 C, each temperature in its own folder (temperature_m40/ and temperature_125/ of the run folder) with a header that includes the corner's and then sets `.temp`. These runs go beside the bench's own decks, one ngspice process for each temperature. The drift of a ratio is its change from 27 C in ppm of its value there, divided by the temperature step, and row `ratio_drift` (at most 2 ppm/K) takes the largest size over both cases and both temperatures. The mean code of Ca = 3 pF beside Cref is printed with the same drift (`code_drift_ppm_k`). The bench fails if Rc does not rise from -40 to 27 to 125 C, or if a deck's log reports an analysis at another temperature. `benches/model_temperature.sp` gives one res_high_po_0p35 unit at each temperature, so that the kit is seen to follow it.

As checks, the bench prints every ratio figure twice more: without the injection terms (`plain`) and with each injection term at the conversion's own charge alone (`undithered`).

The kit's MIM model has no temperature coefficient, so the sensors and Cref hold their values in these runs. In silicon the reference's own drift (about 30 ppm/K for a C0G part) adds to the ratio's.

### Ratio results

Model figures from the model bench of the `.ci/run` of commit d7164a7, with block simulations of every leaf extracted (the core with its fingers merged, the comparator, the excitation, the bias and the clock guard).

| figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| a / Cref at (3, 2) pF | 1.49994 | 1.49989 | 1.49996 | 1.49994 |
| its error | -6.0e-5 | -1.15e-4 | -4.1e-5 | -6.1e-5 |
| (a - b) / (a + b) at (2.5, 1.5) pF | 0.249973 | 0.249965 | 0.249963 | 0.249982 |
| its error | -2.7e-5 | -3.5e-5 | -3.7e-5 | -1.8e-5 |
| larger error's size (row `ratio_error_model`, at most 2e-4) | 6.0e-5 | 1.15e-4 | 4.1e-5 | 6.1e-5 |
| mean codes of 3 pF and of Cref = 2 pF | 1539.78, 1026.56 | 1802.27, 1201.61 | 1648.86, 1099.27 | 1441.14, 960.80 |
| mean codes of 2.5 pF and of 1.5 pF | 1283.16, 769.94 | 1501.94, 901.23 | 1374.07, 824.51 | 1200.97, 720.61 |
| larger error without the injection terms | 4.5e-5 | 9.0e-5 | 6.2e-5 | 4.3e-5 |
| larger error with the injection terms undithered | 4.5e-5 | 9.0e-5 | 6.2e-5 | 4.3e-5 |

Drift at tt, from the same run:

| figure | -40 C | 27 C | 125 C |
|---|---|---|---|
| Rc, Mohm | 1.5567 | 1.6028 | 1.7016 |
| one res_high_po_0p35 unit of 200 um, kohm | 194.3 | 200.0 | 212.2 |
| mean code of Ca = 3 pF beside Cref = 2 pF | 1495.51 | 1539.78 | 1634.66 |
| its drift from 27 C, ppm/K (`code_drift_ppm_k` the larger) | 429.1 | | 628.8 |
| a / Cref at (3, 2) pF | 1.49994 | 1.49994 | 1.49994 |
| its drift, ppm/K | -0.01 | | -0.03 |
| (a - b) / (a + b) at (2.5, 1.5) pF | 0.249983 | 0.249973 | 0.249998 |
| its drift, ppm/K | -0.55 | | 1.02 |
| worst drift (row `ratio_drift`, at most 2) | 1.02 | | |
| worst drift without the injection terms | 0.47 | | |
| worst drift with the injection terms undithered | 12.61 | | |

The code's drift is 549 ppm/K from -40 to 125 C on the transistors (README, Scale over temperature), and the ratios' stays under 1.1 ppm/K. The same table from `signoff sim signoff/tutis.toml model --corner tt,ss_hot,ss_cold,ff_hot`, with block simulations of the extracted core and the schematic comparator and bias, gave a worst drift of 0.31 ppm/K, 0.39 ppm/K without the injection terms and 8.69 ppm/K with them undithered, where they turn into whole decisions at one temperature and none at another (doc/failures.md, Ratio figures on single decisions of the injection term). With every leaf extracted the worst drift is that of (a - b) / (a + b) at 125 C, 1.02 ppm/K, and without the injection terms the worst is 0.47 ppm/K.
