# clinicfold

clinicfold is a 2.4 GHz low-noise amplifier IP on SKY130 for the receiver of an implantable or body-worn medical radio, on a 0.6 V rail. A source-degenerated common-source nfet_01v8_lvt in an isolated p-well is folded into a common-gate pfet_01v8 in its own n-well, so each RF device has the whole rail across it. res_high_po dividers forward-bias both wells, which lowers the thresholds enough for moderate inversion. Its main figure is input IIP3 at typical, -5.6 dBm at 0.710 mW of supply power, extracted. A low-gain mode on the gain_low pin lowers the gain by 10.9 to 14.8 dB. The core is drawn by one Magic script and meets every binding row extracted at the five corners.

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
 gain_low ── inverter ── steer: the steering pair's gate, Cst, the pass, the gate of M2's gate pull-up
                        steer ── inverter ── steer_b: the source of M2's gate pull-up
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
| gain_low | input | 0.6 V CMOS level from the radio's logic, high selects the low-gain mode; one inverter's gates (about 45 fF), no static current |

lna_core also brings out rf_pad, src, fold and tank for the coils, pw and nw for the well junctions, and the divider taps tapn and tapp.

## Results

Every figure is extracted, from `make corners` (runs/corners.md), which CI's `signoff run signoff/clinicfold.toml` repeats (runs/signoff_table.md). The netlist is Magic's extraction (capacitance only) with identical fingers merged (`make pex`), inside spice/lna.spice. The corners are tt (0.60 V, 27 C), ss_cold (0.57 V, 0 C), ss_hot (0.57 V, 70 C), ff_cold (0.63 V, 0 C) and ff_hot (0.63 V, 70 C).

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | 9 at tt, 6 | 9.40 | 6.38 | 7.14 | 9.27 | 7.92 |
| worst S11 in band (dB) | -8 | -9.99 | -11.23 | -9.25 | -10.30 | -9.31 |
| least Rollett K, 0.1 to 10 GHz | 1 | 2.60 | 2.90 | 3.24 | 2.16 | 2.45 |
| largest \|Delta\| | 1 | 0.998 | 0.998 | 0.998 | 0.998 | 0.998 |
| NF at 2.44 GHz (dB) | 5.5 | 3.61 | 4.13 | 4.61 | 3.18 | 3.89 |
| IIP3 at -45 dBm per tone (dBm) | -18, stretch -13 at tt | -5.59 | -15.59 | -9.71 | -9.61 | -9.80 |
| gain after power-up (dB) | 9 at tt, 6 | 9.35 | 6.32 | 7.07 | 9.25 | 7.90 |
| gain change beside a -25 dBm blocker (dB) | within 1, own row | 0.11 | 0.74 | 0.40 | 0.20 | 0.32 |
| supply power (mW) | 1.2 at tt | 0.710 | 0.386 | 0.580 | 0.866 | 0.980 |
| body current (uA) | 20 at ff_hot | 2.77 | 0.84 | 5.60 | 2.82 | 10.25 |
| I2/I1 |  | 1.24 | 0.84 | 1.48 | 1.35 | 1.55 |
| vdd less v(iref_n) (V) | 0.1, own row | 0.107 | 0.048 | 0.061 | 0.158 | 0.169 |
| v(iref_p) (V) | 0.1, own row | 0.133 | 0.019 | 0.088 | 0.206 | 0.294 |
| S21 at 2.44 GHz, low gain (dB) | | -5.22 | -5.64 | -7.62 | -3.85 | -2.96 |
| gain step at 2.44 GHz (dB) | 10 to 16 | 14.62 | 12.02 | 14.76 | 13.12 | 10.88 |
| worst S11 in band, low gain (dB) | -8 | -10.66 | -8.63 | -9.76 | -10.91 | -11.35 |
| least Rollett K, low gain | 1 | 12.82 | 10.53 | 13.51 | 11.68 | 9.97 |
| largest \|Delta\|, low gain | 1 | 0.998 | 0.998 | 0.998 | 0.998 | 0.998 |
| NF at 2.44 GHz, low gain (dB) | 15 | 8.15 | 7.29 | 10.04 | 7.08 | 7.65 |
| IIP3 at -45 dBm per tone, low gain (dBm) | | -13.17 | -13.02 | -12.56 | -13.81 | -12.83 |
| gain change beside a -20 dBm blocker, low gain (dB) | within 1 | +2.04 | +1.16 | +2.34 | +2.47 | +2.06 |
| gain change beside a -10 dBm blocker, low gain (dB) | within 1, stretch | +3.44 | -0.35 | +3.19 | +4.19 | +3.83 |
| supply power, low gain (mW) | 1.2 at tt | 0.803 | 0.404 | 0.541 | 1.131 | 1.288 |
| body current, low gain (uA) | 20 at ff_hot | 2.76 | 0.84 | 5.61 | 2.80 | 10.19 |
| gain settled after gain_low rises (ns) | 1000 | 86 | 650 | 142 | 55 | 49 |
| gain settled after gain_low falls (ns) | 1000 | 1038 | 1153 | 955 | 1284 | 1192 |

- The least margins are 0.40 dB on S21 at tt and 0.38 dB at ss_cold, 1.25 dB on S11 (ss_hot), 2.41 dB on IIP3 (ss_cold) and 0.26 dB on the blocker row (ss_cold).
- The body current is 10.25 uA at ff_hot (limit 20 uA), of which 0.62 uA is the bipolars' collector current.
- The model lies within 0.05 dB of the two-tone IIP3 at every corner in the high-gain mode (runs/model.md), and reads 0.19 dB high at tt and 0.04 dB low at ss_cold in the low-gain mode (runs/model_low_gain_check.md, doc/model.md).

### Gain step

gain_low high turns M2 off and hands the fold to a steering pair of pfet_01v8_lvt, 24 um to the tank and 54 um to vss, which share gate, source and well (spice/gain_step.spice, doc/gain_step.md). The input match and M1 do not change between modes.

- gain_low high (above about vdd/2) settles the low-gain mode within 650 ns. The return to high gain reads up to 1.28 us, and at ff_cold and ff_hot the gain is still 0.3 dB short after 1.5 us (signoff/pending).
- The low-gain mode keeps M1's swing as it is, so a -20 dBm blocker still expands the wanted tone by more than 1 dB (signoff/pending). The step keeps the output and the mixer 10.9 to 14.8 dB further from compression.
- Switching point. Beside a blocker at 2.40 GHz the wanted tone stays within 1 dB in the high-gain mode up to -14.2 dBm at tt and -23.8 dBm at ss_cold, and in the low-gain mode up to -24.1 and -21.5 dBm (`make blocker`, runs/blocker_tt.md, runs/blocker_ss_cold.md and their _low_gain twins). Both modes hold below -24 dBm at both corners and neither holds at both above it, so no switching point extends the 1 dB range beside a blocker. A radio keeps the high-gain mode beside blockers and sets the step from the wanted level (`make predict GAIN=low`).

### The drawn core

lna_core is 14,809 um2 (`signoff run signoff/lna_core.toml`), clean in the kit's KLayout deck and Magic's full rules, and LVS matches. Its p-well is 363 um2 and its n-well 992 um2, as in spice/wells.spice, which adds the steering pair's n-well on nw (73 um2).

![lna_core](doc/lna_core_layout.png)

## Verdict

Every binding row of the specification, the model's agreement row and the blocker row are met extracted at the five corners, with the gain step drawn. signoff/clinicfold.toml ends in SIGNOFF OPEN with the items of signoff/pending, and signoff/lna_core.toml in SIGNOFF PASS.

- Two gain-step rows miss after three recorded attempts each (runs/gain_step_attempts.md): the low-gain -20 dBm blocker row (up to +2.47 dB) and the return to high gain (1.28 us read, longer at ff_cold and ff_hot). The -10 dBm stretch row misses too.
- Our own two reference-pin rows are out of reach at the slow corners after three recorded attempts (doc/failures.md).
- At the crossing sf_cold, which CI does not run, IIP3 (-19.90 dBm) and our own -25 dBm blocker row (+1.18 dB) miss, both from the starved fold (runs/crossings.md, signoff/pending).
- Two planted faults stay listed misses, with their reasons in signoff/pending.
- The IIP3 stretch row is met, and SFDR misses 62 dB at ss_cold (61.0 dB).

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending, with its best figure or the reason.

| configuration | kind | what it judges |
|---|---|---|
| signoff/clinicfold.toml | models | every row, the blocker row and the gain step's rows in both modes, on the merged extraction, with rf_pair and gain_step as schematic cells for the model, and five planted circuit faults |
| signoff/lna_core.toml | analog | DRC, LVS, S21 on signoff's own flat extraction at tt, ss_cold and ff_hot, and one planted layout fault |

## Usage

Wall times are from this 8-core machine.

| command | what it does | wall time |
|---|---|---|
| `make sim` | every testbench at tt in both modes, extracting the core first if needed | not timed |
| `make test` | pytest and `signoff run` on every configuration (CI) | 21 min on six cores, 49 min on two (runs/ci_time.md) |
| `make layout` | draws build/layout/lna_core.gds and prints the well areas | 2 s |
| `make lvs` | DRC and LVS of lna_core through signoff (Magic and netgen) | 10 s |
| `make pex` | the merged extraction, then every testbench at tt on it | not timed |
| `make corners`, `make mismatch` | every testbench at five corners in both modes, S21 over 20 samples at tt | 17 min (six cores), 10 s |
| `make model` | fits the model at five corners in both modes (runs/model.md, runs/model_low_gain.md) | 20 s |
| `make predict PIN=-40 BW=2e6` | gain, noise floor, IIP3, output IM3 and SFDR, at tt or `CORNER=`, high gain or `GAIN=low` | 0.4 s |
| `make datasheet` | doc/datasheet.md and its plots from runs/, with no simulation | 2 s |

## Documents

doc/datasheet.md is the datasheet, doc/model.md the distortion model, doc/design.md the source files, testbenches, other records and the limits of `make predict`, doc/floorplan.md the placement of lna_core, doc/design_review.rst the review's cases, and doc/failures.md the design failures with cause and fix. runs/ holds the recorded runs, each naming the command that made it.
