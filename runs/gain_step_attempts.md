# Gain step: attempts on the two missed rows

Every figure is on the extracted core with the gain step drawn, at the five corners. Attempts marked lumped edit signoff's decks of that core with `python3 studies/gain_step_explore.py NAME VARIANT BENCH CORNERS JOBS BASE`, where BASE is the spec folder of a signoff run of the same netlist, and the figures come from build/explore/NAME.json. They were not drawn.

## Wanted-tone gain change beside a -20 dBm blocker, low gain (limit within 1 dB)

| attempt | what changed | tt | ss_cold | ss_hot | ff_cold | ff_hot | run |
|---|---|---|---|---|---|---|---|
| 1 | the drawn pair, 24/54 um of pfet_01v8_lvt at L 0.35 | +2.04 | +1.15 | +2.33 | +2.51 | +2.10 | `make corners` at 7d75b81 |
| drawn now | attempt 1 with M2's gate pull-up supplied from a second inverter (doc/failures.md), not an attempt at this row | +2.04 | +1.16 | +2.34 | +2.47 | +2.06 | `make corners` (runs/corners.md) |
| 2 | M1's bench reference doubled in the low-gain mode (lumped, `{"iref_n_scale": 2}`) | +1.38 | +0.35 | +1.81 | +2.01 | +1.80 | blk_iref2 |
| 3 | the steering pair twice as wide (lumped, `{"pair": 2}`) | +1.50 | +1.70 | +1.86 | +1.53 | +1.37 | blk_pair2 (printed by the script) |

Attempt 2 moves M1 further into inversion, which cuts its expansion by about a third (more at ss_cold), but it takes M1 from 0.51 to about 0.83 mA at tt (as in the budget runs), about 0.2 mW, and it still misses at four corners. Attempt 3 lowers the fold's swing and helps four corners by about 0.6 dB, but ss_cold gets worse, and the pair would cost the high-gain mode twice its 60 fF on the fold.

## Gain settled within 0.5 dB after gain_low falls (limit 1000 ns)

| attempt | what changed | tt | ss_cold | ss_hot | ff_cold | ff_hot | run |
|---|---|---|---|---|---|---|---|
| 1 | the pass in series with Rgp of two 10 um segments (about 20 kohm) | 1148 | 1296 | 1145 | 1308 | 1299 | `signoff run signoff/clinicfold.toml` on that netlist |
| 2 | Rgp cut to two 2 um segments (about 5 kohm), drawn | 1033 | 1074 | 939 | 1286 | 1293 | `make corners` at 7d75b81 |
| 3 | a 10 um pfet_01v8_lvt pass on vdd beside the nfet pass, gated by a second inverter (lumped) | 796 | 1071 | 850 | 510 | 207 | tg10 |
| 3a | the same with a three-inverter buffer at the pin (lumped) | 782 | 1027 | 839 | 504 | 207 | b3tg |
| 3b | the pfet pass 20 um, in the n-well bias (lumped) | 575 | 1048 | 742 | 231 | 162 | tg20nw |
| 3c | the pfet pass 40 um, on vdd (lumped) | 691 | 1075 | 803 | 310 | 161 | tg40 |
| drawn now | attempt 2 with M2's gate pull-up supplied from a second inverter and the first inverter's pull-down doubled (doc/failures.md), not an attempt at this row | 1038 | 1153 | 955 | 1284 | 1192 | `make corners` (runs/corners.md) |

The testbench takes the final gain from the last 100 ns of its 1.5 us record. In attempt 2 that gain is still 1.29 dB (ff_hot) and 0.32 dB (ff_cold) below the high-gain S21 of the step testbench, so the true times at the fast corners are longer than the table shows; as drawn now, 0.27 and 0.30 dB. Most of attempt 2's shortfall at ff_hot was the pull-up's leakage, which held M2's gate above the mirror's level. In attempt 1 the feed settles with about 37 kohm against Cg2 and M2's gate, and at the fast corners the nfet pass has only 0.34 V of drive above iref_p. The pfet pass mends the fast corners, while at ss_cold the last 0.1 V goes through the nfet pass's 9 kohm, Rgp and the bench sink in triode at 20 mV, whatever the pfet's size.

## Attempt 4

The fourth attempt on the -20 dBm blocker row in the low-gain mode biases the steering pair from a mirror instead of full gate drive. The pair's gate is held by a 0.5 um replica diode of pfet_01v8_lvt, sunk by 130 um of nfet_01v8_lvt mirrored from a 20 um diode that a copy of one mirror_p unit feeds, and the pair has 13 fingers of 6.75 um, the narrowest that holds the power ratio within 10 % at the five corners with no more than 0.05 dB of high-gain S21 lost (runs/mode_power.md). It is lumped into the extracted core, not drawn: `python3 studies/mirror_explore.py mirror '{"width": 6.75, "replica": 0.5, "diode": 20, "sink": 130}' build/OUT/spec/blocker/CORNER_blocker_-20.0_gain_low_1.0`, where OUT is a `signoff sim signoff/clinicfold.toml blocker --corner tt,ss_cold,ff_cold --at gain_low=1 --at blocker=-20` of the drawn core. Attempt 4a is the same bias with 8 um fingers and a 105 um sink.

| attempt | tt | ss_cold | ff_cold |
|---|---|---|---|
| drawn now | +2.04 | +1.16 | +2.47 |
| 4, 6.75 um fingers, 130 um sink | +2.12 | +0.88 | +3.33 |
| 4a, 8 um fingers, 105 um sink | +1.99 | +1.00 | +3.00 |

Gain change in dB. The row still misses at tt and ff_cold. ss_cold, where the mirror leaves the pair near full drive, improves by 0.28 dB and meets the row. At ff_cold, where the mirror cuts the pair's current most (low-gain power 0.80 against 1.13 mW at full drive), the change grows by 0.86 dB. M1's own expansion, the cause named in doc/failures.md, is untouched by any bias of the pair. Each run took about 295 CPU-seconds.
