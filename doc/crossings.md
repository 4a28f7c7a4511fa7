# Crossing corners

Written by `make crossings` (benches/crossings.py) from the schematic. Each corner gets one supply-ramp run with every pin current present (peak VCE of any npn13G2 and peak voltage across any two terminals of any sg13_lv device), and f0 at both tuning ends of both ranges with Q searched to 2. A negative Q marks a point where Q = 2 was not reached. Limits: f0 at most 25 and 90 MHz at ratio 0.1, at least 100 and 400 MHz at 0.9, VCE 1.5 V, lv 1.32 V.

| corner | process, supply, temperature, passives | VCE (V) | lv (V) | f0 low 0.1 | f0 low 0.9 | f0 high 0.1 | f0 high 0.9 | Q at the four points | verdict |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high_supply | ss, 3.63 V, -20 C, wcs | 1.243 | 1.072 | 13.4 | 141.0 | 45.0 | 580.5 | 2.06, 2.05, 2.00, 1.99 | met |
| ff_hot_low_supply | ff, 2.97 V, 85 C, bcs | 1.122 | 1.033 | 15.4 | 154.5 | 47.6 | 531.4 | 2.00, 2.05, 1.90, 2.00 | met |
| ss_passives_fast | ss, 3.3 V, 27 C, bcs | 1.158 | 1.148 | 15.6 | 157.9 | 48.4 | 558.5 | 2.00, 2.06, 1.96, 2.00 | met |
| ff_passives_slow | ff, 3.3 V, 27 C, wcs | 1.204 | 0.987 | 13.9 | 142.9 | 46.1 | 583.7 | 2.00, 2.04, 2.00, 1.99 | met |
