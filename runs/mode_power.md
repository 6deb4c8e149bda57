# Supply power of the two gain modes

The table below is written by `python3 studies/mode_power_table.py build/corners/spec` from the runs of `make corners`, whose mode_power runs (`signoff sim signoff/clinicfold.toml ... mode_power --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`, build/corners/spec/mode_power/CORNER/run.log) give the first three columns, on the drawn core (lna_core extracted, identical fingers merged, make pex). The testbench holds one copy of the amplifier in each mode through the power-up testbench's ramp and idle window, without the tone. The last column is the power-up testbench's low-gain power_mw over its high-gain one from the same make corners (runs/corners.md).

| corner | high gain (mW) | low gain (mW) | low over high | from the power-up testbench |
|---|---|---|---|---|
| tt | 0.74131 | 0.83642 | 1.1283 | 0.8364 / 0.7413 |
| ss_cold | 0.38601 | 0.40352 | 1.0454 | 0.4035 / 0.386 |
| ss_hot | 0.61767 | 0.58121 | 0.9410 | 0.5812 / 0.6177 |
| ff_cold | 0.86574 | 1.13102 | 1.3064 | 1.131 / 0.8657 |
| ff_hot | 1.08689 | 1.40135 | 1.2893 | 1.401 / 1.087 |

The two testbenches agree within 0.01 % in both modes. The drawn pair runs at full gate drive, so the ratio misses 1.1 at tt, ff_cold and ff_hot. One run takes 3.3 to 4.4 CPU-seconds of ngspice (ss_cold to tt), under 5 with signoff's own work.

## Mirror bias, lumped

These variants were run at c6b084d, before the current into iref_n rose with temperature (benches/refs.spice), when the drawn core read 1.1315, 1.0454, 0.9340, 1.3064 and 1.3140 at tt, ss_cold, ss_hot, ff_cold and ff_hot. Each variant below biases the pair from a copy of one mirror_p unit (studies/mirror_explore.py lists the devices), lumped into the drawn core's runs of that commit with `python3 studies/mirror_explore.py NAME 'VARIANT' build/OUT/spec/mode_power/*`. Every variant has a 0.5 um replica at L 0.35 in nw, a 20 um diode and nfets of L 0.15 unless stated. High-gain S21 at ss_cold is from the step testbench, 6.380 dB drawn.

| variant | tt | ss_cold | ss_hot | ff_cold | ff_hot | high-gain S21 at ss_cold (dB) |
|---|---|---|---|---|---|---|
| drawn pair, sink 150 um | 0.9638 | 0.9155 | 0.8748 | 0.9198 | 1.0554 | 6.379 |
| drawn pair, sink 200 um | 1.0190 | 0.9526 | 0.8911 | 1.0129 | 1.1441 | |
| drawn pair, sink 150 um, nfets at L 0.5 | 1.0598 | 0.9884 | 0.9018 | 1.1188 | 1.1889 | |
| drawn pair, sink 150 um, replica at L 0.7 | 1.0818 | 1.0090 | 0.9139 | 1.1884 | 1.2354 | |
| drawn pair, sink 150 um, replica in a vdd well | 1.0390 | 1.0023 | 0.8993 | 1.0427 | 1.1212 | |
| drawn pair, 100 um diode and 400 um sink at L 0.5 | 0.9733 | 0.9349 | 0.8764 | 0.9063 | 1.0027 | |
| 6.5 um fingers, sink 140 um | 0.9850 | 0.9309 | 0.9051 | 0.9333 | 1.0795 | 6.347 |
| **6.75 um fingers, sink 130 um** | **0.9825** | **0.9299** | **0.9163** | **0.9258** | **1.0745** | **6.330** |
| 6.75 um fingers, sink 135 um | 0.9935 | 0.9372 | 0.9196 | 0.9383 | 1.0892 | |
| 7 um fingers, sink 120 um | 0.9757 | 0.9254 | 0.9255 | 0.9153 | 1.0650 | 6.314 |
| 8 um fingers, sink 105 um | 0.9975 | 0.9432 | 0.9780 | 0.9304 | 1.0908 | 6.247 |

With the drawn 78 um pair no sink meets both ends, because the pair has no drive to spare at ss_hot (0.934 at full drive) while ff_hot needs it cut by a quarter. Each um of finger width costs about 0.066 dB of high-gain S21 at ss_cold. The variant in bold, 13 fingers of 6.75 um (87.75 um) with a 130 um sink, holds the ratio within 0.916 to 1.075 and loses 0.050 dB at ss_cold, the most the high-gain rows may lose.

That variant, lumped, reads as follows on the sp, noise, step and twotone testbenches (`python3 studies/mirror_explore.py mirror '{"width": 6.75, "replica": 0.5, "diode": 20, "sink": 130}' build/OUT/spec/BENCH/*`), with the drawn core in parentheses.

| corner | S21 high (dB) | S21 low (dB) | step (dB) | S11 high (dB) | S11 low (dB) | NF high (dB) | NF low (dB) | K low | IIP3 high (dBm) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9.399 (9.398) | -5.605 (-5.220) | 15.004 (14.619) | -10.05 (-9.99) | -10.76 (-10.66) | 3.62 (3.61) | 8.40 (8.15) | 12.69 | -5.46 (-5.59) |
| ss_cold | 6.330 (6.380) | -5.622 (-5.639) | 11.952 (12.019) | -11.35 (-11.23) | -8.56 (-8.63) | 4.15 (4.13) | 7.18 (7.29) | 9.94 | -15.56 (-15.59) |
| ss_hot | 7.116 (7.141) | -7.635 (-7.620) | 14.751 (14.761) | -9.32 (-9.25) | -9.98 (-9.76) | 4.62 (4.61) | 10.11 (10.04) | 13.70 | -9.70 (-9.71) |
| ff_cold | 9.296 (9.272) | -4.800 (-3.847) | 14.096 (13.118) | -10.33 (-10.30) | -10.31 (-10.91) | 3.19 (3.18) | 7.66 (7.08) | 11.19 | -9.58 (-9.61) |
| ff_hot | 7.940 (7.924) | -3.045 (-2.959) | 10.985 (10.882) | -9.34 (-9.31) | -11.39 (-11.35) | 3.91 (3.89) | 7.79 (7.65) | 9.34 | -9.78 (-9.80) |

The switch to low gain, from the mode_change testbench with gain_low=0 (`signoff sim signoff/clinicfold.toml mode_change --corner tt,ss_cold,ff_cold --at gain_low=0`, then the variant lumped), settles within 0.5 dB in 171 ns at tt, 454 ns at ss_cold and 170 ns at ff_cold, against 86, 650 and 55 ns drawn at that commit. The first inverter no longer carries Cst and the pair's gates, and the pair's gate now falls on the sink's current.
