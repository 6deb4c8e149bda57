# Blocker testbench: 2 ps against 1 ps steps

The blocker testbench at its tolerances (reltol 1e-6, vntol 1e-10) with steps of at most 1 ps and 2 ps, on the extracted core with the gain step drawn. The 1 ps figures are from `make corners` with the testbench at 1 ps, the 2 ps ones from `signoff sim signoff/clinicfold.toml blocker --corner CORNER --at step=2e-12` with the settings below.

| corner | mode | blocker (dBm) | 1 ps (dB) | 2 ps (dB) | difference (dB) |
|---|---|---|---|---|---|
| tt | high gain | -25 | +0.1140 | +0.1133 | -0.0007 |
| ss_cold | high gain | -25 | +0.7345 | +0.7353 | +0.0008 |
| tt | low gain | -20 | +2.0413 | +2.0406 | -0.0007 |
| tt | low gain | -10 | +3.4463 | +3.4479 | +0.0016 |

One run at tt, high gain, -25 dBm, took 489 CPU-seconds at 1 ps and 263 at 2 ps (ngspice on the deck that signoff wrote, timed with /usr/bin/time, beside other runs), so the testbench now runs at 2 ps.
