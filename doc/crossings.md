# Crossings of the operating ranges

The sign-off corners pair slow transistors with high passives and fast transistors with low passives and the high supply. The runs below cover the crossings that those corners leave out. They are made by `make crossings` (sweeps/sweeps.toml) outside CI, once after the last change to the amplifier, the drawn core and the logic. The core_loop figures come from the extracted core, every other figure from the schematic of the block that the testbench holds.

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_plow | ss | 1.62 V | -40 C | low |
| ss_hot_plow | ss | 1.62 V | 125 C | low |
| ff_hot_1v62 | ff | 1.62 V | 125 C | low |
| ff_cold_1v62 | ff | 1.62 V | -40 C | high |
| ff_hot_phigh | ff | 1.98 V | 125 C | high |

## Integrator amplifier and loop

| figure | limit | ss_cold_plow | ss_hot_plow | ff_hot_1v62 | ff_cold_1v62 | ff_hot_phigh |
|---|---|---|---|---|---|---|
| DC gain at vcm (gain), dB | 75 at ss | 102.8 | 80.4 | 74.0 | 102.5 | 79.6 |
| gain at vcm - 0.45 V (gain), dB | | 95.8 | 58.7 | 51.3 | 94.5 | 56.8 |
| gain-bandwidth (gain), MHz | | 20.4 | 21.0 | 18.8 | 11.3 | 12.2 |
| phase margin (stability), deg | 45 | 58.3 | 65.8 | 65.7 | 72.5 | 77.0 |
| phase margin, extracted core (core_loop), deg | 45 | 57.7 | 65.6 | 65.7 | 72.1 | 76.7 |
| input noise at 100 kHz (stability), nV/rtHz | 15 | 8.6 | 10.9 | 11.6 | 9.6 | 12.3 |
| slew rate (slew), V/us | 5 | 10.1 | 12.4 | 10.3 | 5.17 | 6.15 |
| power-down current (supply), uA | 1.5 | 0.001 | 0.040 | 0.33 | 0.001 | 0.50 |

The gain row holds at the slow corners, and both slow crossings meet it. At the fast hot crossings the gain is 74.0 and 79.6 dB at vcm and 51 to 57 dB at the low end of the swing, where the top mirror and the folding cascodes leave saturation. The conversions at ff_hot_1v62 and ss_hot_plow below show what that costs.

The first run of the crossings, with 9.1 pF of Miller capacitance, gave 4.71 V/us at ff_cold_1v62 (doc/failures.md). The amplifier now has 8.4 pF.

## Output swing with a 4.4 pF sensor

The swing testbench steps the excitation by 0.9 V in both directions on an integrator with a 4.4 pF sensor and reads the output and the summing node 2.5 us later. The gain is the output's move over the summing node's.

| figure | ss_cold_plow | ss_hot_plow | ff_hot_1v62 | ff_cold_1v62 | ff_hot_phigh |
|---|---|---|---|---|---|
| swing down, V | 0.452 | 0.452 | 0.452 | 0.356 | 0.356 |
| swing up, V | 0.452 | 0.452 | 0.452 | 0.356 | 0.356 |
| lowest and highest output, V | 0.148, 1.053 | 0.148, 1.053 | 0.148, 1.052 | 0.244, 0.957 | 0.244, 0.956 |
| gain down and up, dB | 101.3, 103.0 | 72.8, 80.4 | 65.9, 74.1 | 101.8, 102.7 | 76.9, 80.2 |

At the low capacitor corner the 9.9 pF drawn feedback capacitor keeps the swing at 0.45 V at both ends of the temperature range, and the output stays between 0.148 and 1.053 V at 1.62 V.

## Switches, comparator and bias

| figure | limit | ss_cold_plow | ss_hot_plow | ff_hot_1v62 | ff_cold_1v62 | ff_hot_phigh |
|---|---|---|---|---|---|---|
| steering switch (switches), kohm | 8 | 4.61 | 6.55 | 4.41 | 3.06 | 2.86 |
| reset switch (switches), kohm | | 3.41 | 4.98 | 3.68 | 2.50 | 2.40 |
| excitation switch to vexc (switches), kohm | 2 | 0.83 | 0.74 | 0.56 | 0.51 | 0.56 |
| comparator decisions at +-50 uV (comparator) | 12 | 12 | 12 | 12 | 12 | 12 |
| bias start-up to 95% (startup), us | 5 | 0.50 | 0.54 | 0.41 | 0.40 | 0.29 |
| bias to 99.9% (startup), us | | 0.85 | 0.82 | 0.73 | 0.82 | 0.72 |
