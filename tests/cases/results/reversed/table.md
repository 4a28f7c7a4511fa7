| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| low range, f0 at tuning ratio 0.1 | at most 25 | 20 | MHz | ff_cold | 11.3 | 20 | met on the schematic |
| low range, f0 at tuning ratio 0.9 | at least 100 | 115 | MHz | ss_hot | 115 | 180 | met on the schematic |
| high range, tuning ratio 0.9 | at most -40 | -61.6 | dBc | ss_cold | -71.4 | -61.6 | met on the schematic |
| total power | at most 22 | 20.9 | mW | tt | 20.9 | 20.9 | met on the schematic |
| bandpass selectivity | at least 9 | 7.2 | dB | ff_cold | 7.2 | 13.6 | missed on the schematic |
| the same under fixed-seed mismatch | at least 9 | 1.2 | dB | tt sample 2 | 1.2 | 14 | missed on the schematic |
| model f0 against the transistors | at most 5 |  | % |  |  |  | not measured |
| input-referred noise | at most 15 | 166 | nV/rtHz | ff_cold | 147.9 | 166 | missed on the schematic (stretch) |
| differential output offset, reported | reported | 140.3 | mV | tt | -128.1 | 140.3 | measured on the schematic (stretch) |
| Q at the f0 points | at least 1.9, at most 2.1 | 1.93 |  | ff_cold | 1.93 | 2.05 | met on the schematic |
| runs tried again | at most 0 | 1 |  | ss_cold | 0 | 1 | missed on the schematic |
| largest output offset magnitude, reported | reported | -20.3 | mV | tt sample 2 | -20.3 | 15.5 | measured on the schematic (stretch) |
| the same under fixed-seed mismatch | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
