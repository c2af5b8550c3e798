# Seeded noise check of the model

The noise estimate of the model is checked against whole conversions in which the amplifier's input noise is a seeded source. `make noise-check` runs the `model` bench at tt, shapes a Gaussian PWL source from the same run's input-referred spectrum of the integrating loop (its white floor and flicker excess), scales it up, and places it in series with the vcm input of tutis_opamp in a copy of the schematic under `build/noise_check/`. The copy is simulated with the real sequencer and counter under Icarus, as in the `convert` bench, converting 2 pF continuously. The half results are taken at full width from the control lines cp, cn, fp and fn, as the mean of the running count over the last 12 dwell cycles of each half.

The model's prediction is built with the same functions as the `model` bench, for the injected source alone. Its terms are the reset release, the decisions (with the averaging gain found at the scaled decision noise) and the flicker of one half. The transient holds no other noise, so the reset resistor's kT Cf, the path resistors, the comparator and quantisation are left out of the prediction. The source's band (from the record's length to the PWL's Nyquist frequency, through the PWL's linear interpolation) is carried into the prediction.

| setting | value |
|---|---|
| corner | tt, schematic |
| source | 5 times the amplifier's input noise, 140 nV/rtHz white with its flicker excess, 10 ns steps |
| runs | 2 in parallel, seeds 1 and 2, 12 conversions each after the 7 us wake-up |
| halves | 48, spread taken about the mean of the first halves and of the second halves |
| tolerance | measured spread within 30% of the model's, about three times the statistical uncertainty of a spread from 46 degrees of freedom |

## Result

| figure | value |
|---|---|
| spread of a half, measured | 3.95 fine units rms |
| spread of a half, model | 3.54 fine units rms |
| of which reset release | 2.71 |
| of which decisions | 1.64, averaging gain 3.68 |
| of which flicker | 1.59 |
| ratio, measured over model | 1.12 (within 30%, passes) |
| mean of the first and second halves | 1026.56 and 1027.24 fine units |

The two runs took 43 minutes on one thread each. The statistical uncertainty of the measured spread is about 10%, so the model's estimate agrees with the transistors within about one standard deviation of the check, and may read slightly low. The check holds at the scaled level, where the averaging gain (3.68) is larger than at the real noise level (2.54), so the decision term at the real level is checked only through the behavioural model that gives both gains.
