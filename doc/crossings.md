# Crossing corners

Written by `make crossings` (benches/crossings.py) from the schematic. Each corner gets one supply-ramp run with every pin current present (peak VCE of any npn13G2 and peak voltage across any two terminals of any sg13_lv device), and f0 at both tuning ends of both ranges with Q searched to 2. A negative Q marks a point where Q = 2 was not reached. Limits: f0 at most 25 and 90 MHz at ratio 0.1, at least 100 and 400 MHz at 0.9, VCE 1.5 V, lv 1.32 V.

| corner | process, supply, temperature, passives | VCE (V) | lv (V) | f0 low 0.1 | f0 low 0.9 | f0 high 0.1 | f0 high 0.9 | Q at the four points | verdict |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high_supply | ss, 3.63 V, -20 C, wcs | 1.239 | 1.140 | 14.3 | 149.7 | 51.3 | 634.8 | 2.00, 1.98, 2.00, 2.08 | met |
| ff_hot_low_supply | ff, 2.97 V, 85 C, bcs | 1.066 | 1.012 | 17.5 | 170.3 | 57.9 | 604.5 | 2.00, 1.93, 2.00, 2.06 | met |
| ss_passives_fast | ss, 3.3 V, 27 C, bcs | 1.134 | 1.166 | 17.3 | 170.1 | 58.3 | 611.1 | 2.00, 1.93, 2.00, 2.07 | met |
| ff_passives_slow | ff, 3.3 V, 27 C, wcs | 1.178 | 0.972 | 15.1 | 154.2 | 53.5 | 658.4 | 2.00, 1.98, 2.00, 2.01 | met |
