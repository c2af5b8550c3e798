# Seeded noise check of the model

The noise estimate of the model is checked against whole conversions in which the amplifier's input noise is a seeded source. `make noise-check` runs the `model` bench at tt, shapes a Gaussian PWL source from the same run's input-referred spectrum of the integrating loop (its white floor and flicker excess), scales it up, and places it in series with the vcm input of tutis_opamp in a copy of the schematic under `build/noise_check/`. The copy is simulated with the real sequencer and counter under Icarus, as in the `convert` bench, converting 2 pF continuously. The half results are taken at full width from the control lines cp, cn, fp and fn, as the mean of the running count over the last 12 dwell cycles of each half.

The model's prediction is built with the same functions as the `model` bench, for the injected source alone. Its terms are the reset release, the decisions (with the averaging gain found at the scaled decision noise) and the flicker of one half. The transient holds no other noise, so the reset resistor's kT Cf, the path resistors, the comparator and quantisation are left out of the prediction. The source's band (from the record's length to the PWL's Nyquist frequency, through the PWL's linear interpolation) is carried into the prediction.

| setting | value |
|---|---|
| corner | tt, schematic copy for the conversions, model parameters from the `model` bench on the extracted core |
| source | 15 times the amplifier's input noise, 135 nV/rtHz white with its flicker excess, 10 ns steps |
| runs | 2 in parallel, seeds 1 and 2, 12 conversions each after the 7 us wake-up |
| halves | 48, spread taken about the mean of the first halves and of the second halves |
| tolerance | measured spread within 30% of the model's, about three times the statistical uncertainty of a spread from 46 degrees of freedom |

## Result

The check was run three times with `make noise-check`. The first run was made with the first-cut amplifier, whose input-referred white floor the `model` bench read as 28 nV/rtHz, and a scale of 5. The second was made with the present amplifier (9.0 nV/rtHz) and the same scale, which left a spread of only 1.2 fine units, so the scale was raised to 15 for the third, which is the present setting.

| figure | first-cut amplifier, scale 5 | present amplifier, scale 5 | present amplifier, scale 15 |
|---|---|---|---|
| source, white | 140 nV/rtHz | 45 nV/rtHz | 135 nV/rtHz |
| spread of a half, measured | 3.95 fine units rms | 1.23 | 3.48 |
| spread of a half, model | 3.54 | 1.13 | 3.08 |
| of which reset release | 2.71 | 0.81 | 2.43 |
| of which decisions | 1.64, averaging gain 3.68 | 0.71, averaging gain 2.72 | 1.61, averaging gain 3.60 |
| of which flicker | 1.59 | 0.33 | 0.98 |
| ratio, measured over model | 1.12 (passes) | 1.09 (passes) | 1.13 (passes) |
| mean of the first and second halves | 1026.56 and 1027.24 | 1027.03 and 1026.03 | 1026.91 and 1025.71 |

Each run took about 40 minutes, two threads in parallel. The statistical uncertainty of a measured spread is about 10%, so the model agrees with the transistors within about one standard deviation of the check in all three runs, and may read 10% low. The check holds at the scaled level, where the averaging gain (3.60) is larger than at the real noise level (1.83 at tt), so the decision term at the real level is checked only through the behavioural model that gives both gains. The schematic copy has no wiring on the core, while the model's Cf and Csum come from the extracted core, whose Cf is 4.5% larger.
