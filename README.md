# clinicfold

clinicfold is a 2.4 GHz low-noise amplifier IP on SKY130 for the receiver of an implantable or body-worn medical radio, on a 0.6 V rail. A source-degenerated common-source nfet_01v8_lvt in an isolated p-well is folded into a common-gate pfet_01v8 in its own n-well, so each RF device has the whole rail across it. res_high_po dividers forward-bias both wells, which lowers the thresholds enough for moderate inversion. Its main figure is input IIP3 at typical, -5.6 dBm at 0.709 mW of supply power, extracted. A lower power is stopped by S21 at typical, which keeps 0.40 dB over its 9 dB here and loses about 0.66 dB for each 10% of current (runs/recentre.md). A low-gain mode on the gain_low pin lowers the gain by 10.7 to 14.8 dB for strong nearby blockers.

The core is drawn by one Magic script and meets every binding row extracted at the five corners, in the high-gain mode with the gain step drawn.

## Block diagram

```
            board                           lna_core (drawn)                           lumped
 rf_in ──50Ω── Cblock 10 pF ── Lg 9.31 nH ── rf_pad = gate ── M1 nfet_01v8_lvt 200/0.2 (p-well over DNW)
                                                 │ drain = fold ── Lm 3.76 nH ── vdd
                                                 │ source = src ── Ls 1.56 nH ── vss
                                              fold ── M2 pfet_01v8 696/0.15 source (n-well)
                                                      M2 drain = tank ── Lo 5.51 nH ── vss
                                                      tank ── C1 ── rf_out ── C2 ── Rs ── vss
 iref_n ── mirror_n (in M1's p-well) ── Rgn ── gate     body_bias ── Rbn ── p-well, Cbn + Rdamp to src
 iref_p ── mirror_p (in M2's n-well) ── pass ── Rgp ── M2 gate    body_bias ── Rbp ── n-well, Cbp to vss
 gain_low ── inverter ── steer: the steering pair's gate, Cst, the pass, M2's gate pull-up
                        fold ── Mt pfet_01v8_lvt 24/0.35 ── tank,  fold ── Md pfet_01v8_lvt 54/0.35 ── vss
```

The DC block is a 10 pF board capacitor (C0G 0402, with 0.4 nH and 0.25 ohm), so the pad is M1's gate. Its loss is in every figure.

## Ports

| pin | direction | description |
|---|---|---|
| rf_in | input | antenna side of the board DC block, 50 ohm |
| rf_out | output | tap into the 50 ohm mixer stand-in |
| vdd | supply | 0.6 V nominal, 0.57 V to 0.63 V, also ties the deep n-well |
| vss | supply | ground and substrate |
| iref_n | input | about 19 uA into the NMOS mirror (1:27), at least 0.1 V below vdd |
| iref_p | output | about 23 uA out of the PMOS mirror (1:27), at least 0.1 V above vss |
| gain_low | input | 0.6 V CMOS level from the radio's logic, high selects the low-gain mode; one inverter's gates (about 30 fF), no static current |

lna_core also brings out rf_pad, src, fold and tank for the coils, pw and nw for the well junctions, and the divider taps tapn and tapp.

## Results

Every figure is extracted, from `make corners` (runs/corners.md), which CI's `signoff run signoff/clinicfold.toml` repeats (runs/signoff_table.md). The netlist is Magic's extraction (capacitance only) with identical fingers merged (`make pex`), inside spice/lna.spice. The corners are tt (0.60 V, 27 C), ss_cold (0.57 V, 0 C), ss_hot (0.57 V, 70 C), ff_cold (0.63 V, 0 C) and ff_hot (0.63 V, 70 C).

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | 9 at tt, 6 | 9.40 | 6.38 | 7.15 | 9.27 | 7.67 |
| worst S11 in band (dB) | -8 | -10.00 | -11.23 | -9.27 | -10.30 | -9.43 |
| least Rollett K, 0.1 to 10 GHz | 1 | 2.60 | 2.90 | 3.24 | 2.16 | 2.34 |
| largest \|Delta\| | 1 | 0.998 | 0.998 | 0.998 | 0.998 | 0.998 |
| NF at 2.44 GHz (dB) | 5.5 | 3.61 | 4.13 | 4.60 | 3.19 | 4.00 |
| IIP3 at -45 dBm per tone (dBm) | -18, stretch -13 at tt | -5.57 | -15.59 | -9.67 | -9.56 | -7.44 |
| gain after power-up (dB) | 9 at tt, 6 | 9.35 | 6.32 | 7.08 | 9.24 | 7.65 |
| gain change beside a -25 dBm blocker (dB) | within 1, own row | 0.11 | 0.74 | 0.39 | 0.20 | 0.19 |
| supply power (mW) | 1.2 at tt | 0.709 | 0.386 | 0.580 | 0.862 | 0.819 |
| body current (uA) | 20 at ff_hot | 2.68 | 0.83 | 5.48 | 2.80 | 10.13 |
| I2/I1 |  | 1.24 | 0.84 | 1.47 | 1.34 | 1.11 |
| vdd less v(iref_n) (V) | 0.1, own row | 0.108 | 0.048 | 0.062 | 0.158 | 0.170 |
| v(iref_p) (V) | 0.1, own row | 0.133 | 0.019 | 0.089 | 0.206 | 0.295 |
| S21 at 2.44 GHz, low gain (dB) | | -5.24 | -5.63 | -7.62 | -3.90 | -3.01 |
| gain step at 2.44 GHz (dB) | 10 to 16 | 14.64 | 12.01 | 14.77 | 13.17 | 10.68 |
| worst S11 in band, low gain (dB) | -8 | -10.64 | -8.62 | -9.77 | -10.86 | -11.35 |
| least Rollett K, low gain | 1 | 12.79 | 10.50 | 13.48 | 11.68 | 9.97 |
| largest \|Delta\|, low gain | 1 | 0.998 | 0.998 | 0.998 | 0.998 | 0.998 |
| NF at 2.44 GHz, low gain (dB) | 15 | 8.16 | 7.28 | 10.04 | 7.11 | 7.68 |
| gain change beside a -20 dBm blocker, low gain (dB) | within 1 | +2.04 | +1.15 | +2.33 | +2.51 | +2.10 |
| gain change beside a -10 dBm blocker, low gain (dB) | within 1, stretch | +3.45 | -0.38 | +3.18 | +4.25 | +3.89 |
| supply power, low gain (mW) | 1.2 at tt | 0.803 | 0.404 | 0.542 | 1.131 | 1.288 |
| body current, low gain (uA) | 20 at ff_hot | 2.67 | 0.83 | 5.48 | 2.77 | 10.04 |
| gain settled after gain_low rises (ns) | 1000 | 84 | 674 | 177 | 48 | 41 |
| gain settled after gain_low falls (ns) | 1000 | 1033 | 1074 | 939 | 1286 | 1293 |

- The least margins are 0.40 dB on S21 at tt and 0.38 dB at ss_cold, 1.28 dB on S11 (ss_hot), 2.41 dB on IIP3 (ss_cold) and 0.26 dB on the blocker row (ss_cold). Power and body current are set at tt and ff_hot, and the other corners are for reference.
- I1 and I2 are M1's and M2's currents, read by the power-up testbench from the drops across Ls and Lo. At ss_cold the PMOS mirror's pin sits 19 mV above vss, where the bench sink runs in triode, so I2 falls to 0.30 mA against 0.35 mA in I1.
- The body current is 10.13 uA at ff_hot (limit 20 uA), of which 0.66 uA is the bipolars' collector current. The kit's MOS cards give the forward-biased gate edges no current. On the core before the gain step, those edges as kit diodes (an upper bound) raised it from 9.90 to 12.59 uA (`make gate_edges`, runs/gate_edges.md, not rerun).
- Over the 20 fixed-seed mismatch samples at tt, S21 runs from 8.93 to 9.80 dB (sigma 0.24 dB, `make mismatch`). The row is judged on the merged netlist, whose instances carry mult equal to their finger count so that each draws the spread of its whole width.
- The model lies within 0.1 dB of the two-tone IIP3 at every corner (runs/model.md, runs/corners.md, doc/model.md). It covers the high-gain mode alone.
- Records not rerun with the gain step drawn, and so of the core at 6f0f9c7: `make crossings` (runs/crossings.md, where IIP3 at sf_cold read -20.20 dBm against -18 dBm, listed in signoff/pending), `make longtone`, `make blocker`, `make blocker_settle`, `make gate_edges`, `make junction_check`, `make power_model`, runs/wideband_k.md and runs/pex_compare.md.

### Blockers

A -60 dBm wanted tone at 2.44 GHz keeps its gain within 1 dB beside a CW blocker at 2.40 GHz up to -15 dBm at tt and up to -25 dBm at ss_cold, where the starved fold expands it. The sweep below is of the core at 6f0f9c7, before the gain step (`make blocker`, runs/blocker_tt.md and runs/blocker_ss_cold.md). With the gain step drawn the -25 dBm row reads +0.11 dB at tt and +0.74 dB at ss_cold (runs/corners.md). The wanted tone is read over a coherent 50 ns window after 550 ns of settling, against the same run without the blocker.

| blocker (dBm) | -35 | -30 | -25 | -20 | -15 | -10 |
|---|---|---|---|---|---|---|
| gain change at tt (dB) | +0.02 | +0.04 | +0.10 | +0.20 | -0.42 | -4.88 |
| gain change at ss_cold (dB) | +0.07 | +0.21 | +0.63 | +1.57 | +2.31 | -2.45 |

### Gain step

gain_low high turns M2 off and hands the fold to a steering pair of pfet_01v8_lvt, 24 um to the tank and 54 um to vss (spice/gain_step.spice, doc/gain_step.md). The pair's devices share gate, source and well, so the split follows their widths at every corner. The input match and M1 do not change between modes. The low-gain rows of the Results table above are extracted, from `make corners` (runs/corners.md) and CI's signoff run.

- The pin is a 0.6 V CMOS input (about 30 fF, one inverter's gates, no static current), driven in every testbench by a minimum inverter of kit transistors. High (above about vdd/2) selects the low-gain mode. The gain is within 0.5 dB of its final value within 674 ns after gain_low rises. After it falls the testbench reads up to 1.29 us, but at ff_hot the gain is still 1.3 dB below the high-gain S21 at the end of its 1.5 us record, so a radio should allow more than 1.5 us for a return to high gain at fast, hot corners. The 1 us limit of our own row is missed in that direction (signoff/pending, doc/failures.md).
- The low-gain mode keeps M1's swing as it is, so a -20 dBm blocker still expands the wanted tone by more than 1 dB (signoff/pending). Its value is to keep the output and the mixer 11 to 15 dB further from compression.
- The pair adds about 60 fF to the fold and 20 fF to the tank in the high-gain mode. With the coils searched again over both modes, the high-gain S21 keeps 0.40 dB over its limit at tt and 0.38 dB at ss_cold, against 0.56 and 0.60 dB before the gain step.

### The drawn core

lna_core is 14,809 um2 (`signoff run signoff/lna_core.toml`), clean in the kit's KLayout deck and Magic's full rules, and LVS matches. The gain step fits in gaps of the earlier floorplan, so the outline did not grow. Its p-well is 363 um2 and its n-well 992 um2, as in spice/wells.spice, which adds the steering pair's n-well on nw (73 um2). The inverter and the pull-up sit in an n-well of 58 um2 on vdd.

![lna_core](doc/lna_core_layout.png)

## Verdict

Every binding row of the specification, the model's agreement row and the blocker row are met extracted at the five corners, with the gain step drawn. signoff/clinicfold.toml ends in SIGNOFF OPEN with the items of signoff/pending, and signoff/lna_core.toml in SIGNOFF PASS.

- The gain step meets its step, low-gain S11, K, NF, power and body-current rows and the return to low gain. Two of its rows miss after three recorded attempts each (runs/gain_step_attempts.md, doc/failures.md): the wanted tone gains up to 2.51 dB beside a -20 dBm blocker in the low-gain mode, and the return to high gain reads up to 1.29 us against 1 us, longer still at ff_hot, where the gain has not settled at the end of the record. The -10 dBm stretch row misses too.
- The model, `make predict` and the datasheet cover the high-gain mode alone (signoff/pending, gain_step_model).
- The project's own two reference-pin rows are out of reach at the slow corners after three recorded attempts (doc/failures.md).
- IIP3 missed at the crossing sf_cold, which CI does not run, after six recorded attempts, on the core before the gain step.
- Two planted faults stay listed misses. The deep n-well tied to vss moves no row, and M2 lengthened in the schematic alone is refused by signoff's netlist check, which its fault check does not count.
- The IIP3 stretch row is met, and SFDR misses 62 dB at ss_cold (61.0 dB).

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending, with its best figure or the reason.

| configuration | kind | what it judges |
|---|---|---|
| signoff/clinicfold.toml | models | every row, the blocker row and the gain step's rows in both modes, on the merged extraction, with rf_pair as a schematic cell for the model, and five planted circuit faults |
| signoff/lna_core.toml | analog | DRC, LVS, S21 on signoff's own flat extraction at tt, ss_cold and ff_hot, and one planted layout fault |

## Usage

Wall times are from this 8-core machine, shared with other runs for every row from make crossings down, and those not rerun with the gain step are of the core at 6f0f9c7. One blocker run takes about 260 CPU-seconds at tt (runs/blocker_step.md), and beside a -10 dBm blocker in the low-gain mode about twice that. The blocker runs set the wall time of make sim, make pex, make corners and make test.

| command | what it does | wall time |
|---|---|---|
| `make sim` | every testbench at tt in both modes, extracting the core first if needed | not timed |
| `make test` | pytest and `signoff run` on every configuration (CI) | CI_MIN min |
| `make layout` | draws build/layout/lna_core.gds and prints the well areas | 2 s |
| `make lvs` | DRC and LVS of lna_core through signoff (Magic and netgen) | 10 s |
| `make pex` | the merged extraction, then every testbench at tt on it | not timed |
| `make corners`, `make mismatch` | every testbench at five corners in both modes, S21 over 20 samples at tt | 25 min (beside a `signoff run`), 10 s |
| `make crossings` | every testbench at the seven crossings of the ranges | 10 min (`JOBS="-j 4"`) |
| `make linearity` | two-tone from -60 to -10 dBm per tone at five corners | 14 min (`JOBS="-j 3"`) |
| `make blocker` | the blocker testbench from -35 to -10 dBm at tt and ss_cold | 21 min (`JOBS="-j 2"`) |
| `make longtone` | two-tone with 4 us of settling against 100 ns, at tt and ss_cold | 19 min |
| `make model` | fits the model at five corners (runs/model.md) | 6 s |
| `make predict PIN=-40 BW=2e6` | gain, noise floor, IIP3, output IM3 and SFDR, at tt or `CORNER=` | 0.4 s |
| `make datasheet` | doc/datasheet.md and its plots from runs/, with no simulation | 2 s |

doc/design.md lists the other records.

`make predict` holds up to the level where that corner's sweep (runs/linearity_CORNER.md, rerun with the gain step drawn) leaves its 3:1 line through -45 dBm by 1 dB, and refuses a higher one: -36.3 dBm per tone at tt, -31.3 at ss_cold, -27.0 at ss_hot, -37.6 at ff_cold and -34.0 at ff_hot.

## Documents

doc/datasheet.md is the datasheet, doc/model.md the distortion model, doc/design.md the source files and testbenches, doc/floorplan.md the placement of lna_core, doc/design_review.rst the review's cases, and doc/failures.md the design failures with cause and fix. runs/ holds the recorded runs, each naming the command that made it.
