# Mode-change testbench against tight tolerances

The mode-change testbench runs with ngspice's default tolerances and steps of at most 10 ps. We ran it once more at tt with reltol=1e-6 and steps of at most 1 ps, in both directions, to see what the looser setting costs. Every run is on the schematic netlist (lna_core from spice/lna_core.spice with --schematic), because the extraction in build/pex/ predates the gain step. The four runs used one and the same netlist, with the steering pair at 24 and 54 um and Cst at 19 x 19 um.

gain_low=0 starts in the high-gain mode and switches to low gain, gain_low=1 the reverse. The control edge is at 30 ns. These runs predate two changes to M2's gate feed (the pass moved in series with Rgp, and Rgp cut to two 2 um segments), so they check the testbench's settings, and the figures of the drawn core are those of runs/corners.md.

| direction | setting | settle_ns | gain_before_db | gain_after_db | CPU (s) |
|---|---|---|---|---|---|
| to low gain | default, 10 ps | 93.75 | 5.2336 | -6.0261 | 41 |
| to low gain | reltol 1e-6, 1 ps | 93.90 | 5.1848 | -6.0993 | 440 |
| to high gain | default, 10 ps | 353.50 | -6.0327 | 5.2546 | 37 |
| to high gain | reltol 1e-6, 1 ps | 351.21 | -6.0961 | 5.1881 | 349 |

- The settling times agree within 2.3 ns, under 1%.
- The default setting reads both gains 0.05 to 0.07 dB high. The tight runs agree with the step testbench's S21 on the same netlist (5.1815 and -6.1021 dB) within 0.01 dB, so the error is the default setting's and not the window's.
- The tight setting costs about ten times the CPU time, so CI keeps the default one.
- An earlier pair on the previous sizing (pair at 26 and 54 um, Cst 20 x 20 um) gave the same picture: 98.01 against 98.03 ns to low gain and 353.70 against 350.62 ns to high gain, with the gains again 0.04 to 0.07 dB high.

CPU time is user plus system time of the whole `signoff sim` call, post included, from `/usr/bin/time -v`. The runs were made from the project root with build/helper_bench/clinicfold.toml, a copy of signoff/clinicfold.toml with the step and mode_change benches added, and build/helper_bench/check.toml, the same with `minutes = 180` on mode_change:

```
signoff sim build/helper_bench/clinicfold.toml mode_change --corner tt --schematic --samples 0 --at gain_low=0 --out build/helper_bench/ci_0
signoff sim build/helper_bench/clinicfold.toml mode_change --corner tt --schematic --samples 0 --at gain_low=1 --out build/helper_bench/ci_1
signoff sim build/helper_bench/check.toml mode_change --corner tt --schematic --samples 0 --at gain_low=0 --at reltol=1e-6 --at step=1p --out build/helper_bench/tight_0
signoff sim build/helper_bench/check.toml mode_change --corner tt --schematic --samples 0 --at gain_low=1 --at reltol=1e-6 --at step=1p --out build/helper_bench/tight_1
signoff sim build/helper_bench/clinicfold.toml step --corner tt --schematic --samples 0 --out build/helper_bench/step_tt
```
