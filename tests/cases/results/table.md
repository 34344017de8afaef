| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transfer: worst \|code - 4k\| at k = 0, 1, 8, 15, 16 | at most 2 | 1 | count | ss_cold | 0 | 1 | met on the schematic |
| Noise at 85 C, from .noise | at most 0.1 | 0.082 | count | ss_cold temp=85 | 0.075 | 0.082 | met on the schematic |
| mismatch | at most 1 | 0.477 | count | tt, sigma of 50 samples | 0.477 | 0.477 | met on the schematic |
| Stretch: integrator PSRR at 1 MHz | at least 40 | 9.8 | dB | ff_hot | 9.8 | 11.8 | missed on the schematic (stretch) |
| Reset switch on-resistance | at most 5 | 0.727 | kOhm | ff_hot | 0.695 | 0.727 | met on the schematic |
| 4-clock reset residue | at most 0.25 | 0.01 | count | tt | 0.0003 | 0.01 | met on the schematic |
| DUMP buffer phase margin | at least 60 | 72.6 | deg | tt | 72.6 | 104.4 | met on the schematic |
| Start-up loop phase margin | at least 60 | 65.5 | deg | ff_hot | 65.5 | 71.7 | met on the schematic |
| Comparator kick | at most 0.9 | 0.182 | mV | tt sample 2 | 0.055 | 0.182 | met on the schematic |
| Bias start-up | at most 1.025 |  | us |  |  |  | not measured |
| Model's transfer error | at most 2 | 1 | count | tt | 0 | 1 | met on the schematic |
| ctrl_bench | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Controller: worst setup slack | at least 0 | 5.159 | ns | tt | 5.159 | 5.159 | met |
