# Model of errors and noise

The model is the Python package `model/`. Its functions follow the conversion's equations: `model/conversion.py` holds the ideal code and the error terms, `model/noise.py` the noise terms, and `model/dwell.py` a behavioural model of one half (coarse balance and the bang-bang fine dwell). The model takes no parameter from a table. Two command benches, `model` and `mismatch`, simulate the blocks on transistors at the corner or sample that signoff gives them, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and feed the model with what they measure. Only physical constants, the bench's levels (Vexc 0.9 V, Vtap 0.45 V, 2 pF and 20 pF of cable on each electrode) and the sequencer's timing are typed in.

The noise figure is an estimate from `.noise`. ngspice has no periodic noise analysis, and its devices are silent in a transient, so the spectra of the blocks are weighted with the conversion's own sampling as described below.

## Block simulations

| deck | block and state | figures |
|---|---|---|
| `benches/model.sp` | tutis_chargegen, summing node held at vcm, one path steered at a time | Rc and Rf of each tap with its switch |
| | tutis_core integrating, Cx 2 pF, paths at vdump | gain from vcm to out at 5 kHz (1 + Csum/Cf), loop lag from the phase at 200 kHz, output and input-referred noise |
| | tutis_comparator, latch held in reset | preamplifier gain, lag from the phase at 1 MHz, noise at the latch inputs |
| | tutis_feedback, out driven, sum held | Cf |
| `benches/model_reset.sp` | tutis_core in reset, Cx 2 pF | noise of (1 + Csum/Cf) v_sum - v_out |
| `benches/mismatch_dc.sp` | tutis_core in reset, then integrating | summing-node offset Vos, loop gain and lag, Cf |
| | tutis_chargegen as above | the four path resistances |
| | two tutis_fine_path with their steering switches | charge that one 100 ns connection takes from a summing node 50 mV above vdump |
| `benches/mismatch_cmp.sp` | tutis_comparator, clock running | input offset by a 16-step bisection over +-8 mV, one transient of two decisions a step |

Every tutis_core and tutis_comparator copy has its own tutis_bias. Bias noise therefore reaches the spectra, while the references are noiseless bench sources.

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

Schematic blocks, model figures, from the `model` bench at each corner.

| figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| noise, fF rms (row `noise`, at most 2) | 1.32 | 1.41 | 1.16 | 1.59 |
| reset release | 0.90 | 0.90 | 0.68 | 1.16 |
| flicker | 0.44 | 0.45 | 0.41 | 0.44 |
| decisions | 0.75 | 0.85 | 0.64 | 0.87 |
| comparator | 0.17 | 0.21 | 0.16 | 0.20 |
| resistor currents | 0.15 | 0.17 | 0.13 | 0.17 |
| quantisation | 0.35 | 0.42 | 0.51 | 0.39 |
| noise with the midpoint estimator | 1.55 | 1.59 | 1.41 | 1.81 |
| amplifier input-referred white floor, nV/rtHz | 28.0 | 33.1 | 24.3 | 32.2 |
| Cf, pF | 9.90 | 11.11 | 11.11 | 8.75 |
| Csum, pF | 22.2 | 22.2 | 22.2 | 22.1 |
| loop lag, ns | 36.8 | 41.7 | 40.6 | 36.7 |
| averaging gain | 2.54 | 2.59 | 2.38 | 2.68 |

The stretch row of 1 fF is missed at every corner. The reset and decision terms scale with the amplifier's input noise, which sets most of the total. The estimate was checked once against 24 whole conversions at tt with a seeded source five times the amplifier's input noise, whose half results spread 1.12 times as much as the model predicts for that source (doc/noise_check.md).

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

The summing node at vcm + Vos makes the first half's path from vtn carry (Vtap + Vos)/R and the second half's from vtp (Vtap - Vos)/R. The first order cancels in the mean of the halves, which leaves a^2. The comparator threshold needs Cf (Vos - Vcmp) less charge in one half and as much more in the other, so it cancels except where the two halves remove it with unequal unit charges. Each connection of a fine path moves its end from vdump to the summing node and takes C_x (Vos - Vdump) with it, C_x being the measured charge of one 100 ns connection per volt (72 to 76 fF). Equal numbers of connections cancel, so dN is the first half's count less the second's, from the behavioural model with the sample's threshold in each half. The fine residue r of each half, 32 to 48 fine units, is weighed with the fine path's unit where the code assumes a sixteenth of the coarse one.

The mismatch bench evaluates the residue-dependent terms (dN, r and the estimator's residue) at their worst over 64 charges across one coarse unit at 2 pF, and stacks every term with the same sign, because their relative signs are not known. Finite gain over the swing, charge injection and leakage are not in the model yet.

## Mismatch results

Schematic blocks, model figures, from the `mismatch` bench, 12 fixed-seed samples at tt (row `error_mismatch`, at most 0.2% FS).

| figure | range over the 12 samples | sigma |
|---|---|---|
| conversion error at 2 pF, % FS | 0.048 to 0.066 | 0.006 |
| conversion error at 2 pF, codes | 0.99 to 1.36 | 0.12 |
| amplifier offset at the summing node, mV | -1.03 to 1.21 | 0.67 |
| comparator offset, mV | -4.84 to 3.75 | 2.7 |
| coarse to fine ratio error, % | 0.17 to 0.32 | 0.04 |
| connection charge C_x, fF | 72.2 to 75.8 | 1.1 |
| difference of connections between halves | -8 to 8 | |
| finite gain-bandwidth term, codes | 0.70 to 0.77 | |
| estimator residue, codes | -0.38 to 0.44 | |

The finite gain-bandwidth term dominates and agrees in size and sign with the `convert` bench, which reads 0.7 code high at tt. The comparator offset is about three times its budget of 3 mV at 3 sigma, and the amplifier offset about one and a third times its 1.5 mV, but both leave less than 0.15 code once the halves are combined.
