| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion error at 2 pF | at most 0.2 | 0.12 | % FS | ss_hot | 0.05 | 0.12 | met on the schematic |
| Conversion error at 2 pF, stretch | at most 0.1 | 0.12 | % FS | ss_hot | 0.05 | 0.12 | missed on the schematic (stretch) |
| Open-loop DC gain | at least 75 | 77.25 | dB | ss_cold | 77.25 | 81.5 | met on the schematic |
| Model code against the transistors | at most 0.1 |  | % FS |  |  |  | not measured |
| Output within its window | at least 0.1, at most 1 | 0.15 | V | ff_hot | 0.15 | 0.9 | met on the schematic |
| Loop phase margin | at least 45 | 44 | deg | ss_hot | 44 | 52 | missed on the schematic |
