# clinicfold

clinicfold is a 2.4 GHz low-noise amplifier IP on SKY130 for the receiver of an implantable or body-worn medical radio, on a 0.6 V rail. A source-degenerated common-source nfet_01v8_lvt in an isolated p-well is folded into a common-gate pfet_01v8 in its own n-well, so each RF device has the whole rail across it. res_high_po dividers forward-bias both wells, which lowers the thresholds enough for moderate inversion. Its main figure is input IIP3 at typical, -5.1 dBm at 0.709 mW of supply power, extracted. A lower power is stopped by S21 at typical, which keeps 0.56 dB over its 9 dB here and loses about 0.66 dB for each 10% of current (runs/recentre.md).

The core is drawn by one Magic script and meets every binding row extracted at the five corners.

## Block diagram

```
            board                           lna_core (drawn)                           lumped
 rf_in ──50Ω── Cblock 10 pF ── Lg 9.45 nH ── rf_pad = gate ── M1 nfet_01v8_lvt 200/0.2 (p-well over DNW)
                                                 │ drain = fold ── Lm 3.71 nH ── vdd
                                                 │ source = src ── Ls 1.67 nH ── vss
                                              fold ── M2 pfet_01v8 696/0.15 source (n-well)
                                                      M2 drain = tank ── Lo 5.74 nH ── vss
                                                      tank ── C1 ── rf_out ── C2 ── Rs ── vss
 iref_n ── mirror_n (in M1's p-well) ── Rgn ── gate     body_bias ── Rbn ── p-well, Cbn + Rdamp to src
 iref_p ── mirror_p (in M2's n-well) ── Rgp ── M2 gate  body_bias ── Rbp ── n-well, Cbp to vss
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

lna_core also brings out rf_pad, src, fold and tank for the coils, pw and nw for the well junctions, and the divider taps tapn and tapp.

## Results

Every figure is extracted, from `make corners` (runs/corners.md), which CI's `signoff run signoff/clinicfold.toml` repeats (runs/signoff_table.md). The netlist is Magic's extraction (capacitance only) with identical fingers merged (`make pex`), inside spice/lna.spice. The corners are tt (0.60 V, 27 C), ss_cold (0.57 V, 0 C), ss_hot (0.57 V, 70 C), ff_cold (0.63 V, 0 C) and ff_hot (0.63 V, 70 C).

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | 9 at tt, 6 | 9.56 | 6.60 | 7.21 | 9.63 | 8.32 |
| worst S11 in band (dB) | -8 | -10.21 | -10.54 | -9.36 | -10.62 | -9.53 |
| least Rollett K, 0.1 to 10 GHz | 1 | 2.46 | 2.69 | 3.16 | 1.97 | 2.15 |
| largest \|Delta\| | 1 | 0.998 | 0.998 | 0.998 | 0.998 | 0.998 |
| NF at 2.44 GHz (dB) | 5.5 | 3.48 | 3.91 | 4.39 | 3.08 | 3.72 |
| IIP3 at -45 dBm per tone (dBm) | -18, stretch -13 at tt | -5.05 | -15.87 | -9.64 | -9.19 | -9.65 |
| gain after power-up (dB) | 9 at tt, 6 | 9.51 | 6.53 | 7.14 | 9.60 | 8.30 |
| gain change beside a -25 dBm blocker (dB) | within 1, own row | 0.10 | 0.63 | 0.36 | 0.21 | 0.33 |
| supply power (mW) | 1.2 at tt | 0.709 | 0.386 | 0.581 | 0.863 | 0.968 |
| body current (uA) | 20 at ff_hot | 2.58 | 0.82 | 5.33 | 2.76 | 9.90 |
| I2/I1 | | 1.25 | 0.84 | 1.47 | 1.35 | 1.54 |
| vdd less v(iref_n) (V) | 0.1, own row | 0.108 | 0.048 | 0.062 | 0.158 | 0.171 |
| v(iref_p) (V) | 0.1, own row | 0.133 | 0.019 | 0.089 | 0.206 | 0.294 |

- The least margins are 0.56 dB on S21 (tt) and 0.60 dB at ss_cold, 1.36 dB on S11 (ss_hot), 2.13 dB on IIP3 (ss_cold) and 0.37 dB on the blocker row (ss_cold). Power and body current are set at tt and ff_hot, and the other corners are for reference.
- I1 and I2 are M1's and M2's currents, read by the power-up testbench from the drops across Ls and Lo. At ss_cold the PMOS mirror's pin sits 19 mV above vss, where the bench sink runs in triode, so I2 falls to 0.30 mA against 0.35 mA in I1.
- The body current is 9.90 uA at ff_hot (limit 20 uA), of which 0.68 uA is the bipolars' collector current. The kit's MOS cards give the forward-biased gate edges no current. As kit diodes, an upper bound, those edges would raise it to 12.59 uA and take the gain after power-up at ss_cold from 6.57 to 5.91 dB (`make gate_edges`, runs/gate_edges.md).
- Over the 20 fixed-seed mismatch samples at tt, S21 runs from 8.95 to 10.06 dB (sigma 0.26 dB, `make mismatch`). The row is judged on the merged netlist, whose instances carry mult equal to their finger count so that each draws the spread of its whole width.
- K stays above 1.9 to 20 GHz (runs/wideband_k.md).
- Every binding row and the blocker row hold at the seven crossings of `make crossings` (runs/crossings.md) but one. IIP3 at sf_cold (sf, 0.57 V, 0 C) reads -20.20 dBm against -18 dBm, because slow, cold pfet_01v8 leaves I2 at 0.23 mA against 0.50 mA in I1. Six recorded attempts did not mend it (runs/recentre.md), and it is listed in signoff/pending.
- The model lies within 0.1 dB of the two-tone IIP3 at every corner (runs/model.md, doc/model.md).

### Blockers

A -60 dBm wanted tone at 2.44 GHz keeps its gain within 1 dB beside a CW blocker at 2.40 GHz up to -15 dBm at tt and up to -25 dBm at ss_cold, where the starved fold expands it (`make blocker`, runs/blocker_tt.md and runs/blocker_ss_cold.md). The wanted tone is read over a coherent 50 ns window after 550 ns of settling, against the same run without the blocker.

| blocker (dBm) | -35 | -30 | -25 | -20 | -15 | -10 |
|---|---|---|---|---|---|---|
| gain change at tt (dB) | +0.02 | +0.04 | +0.10 | +0.20 | -0.42 | -4.88 |
| gain change at ss_cold (dB) | +0.07 | +0.21 | +0.63 | +1.57 | +2.31 | -2.45 |

### The drawn core

lna_core is 14,809 um2 (`signoff run signoff/lna_core.toml`), clean in the kit's KLayout deck and Magic's full rules, and LVS matches. Its p-well is 363 um2 and its n-well 992 um2, as in spice/wells.spice.

![lna_core](doc/lna_core_layout.png)

## Verdict

Every binding row of the specification, the model's agreement row and the blocker row are met extracted at the five corners. signoff/clinicfold.toml ends in SIGNOFF OPEN with the items of signoff/pending, and signoff/lna_core.toml in SIGNOFF PASS.

- The project's own two reference-pin rows are out of reach at the slow corners after three recorded attempts (doc/failures.md).
- IIP3 misses at the crossing sf_cold, which CI does not run, after six recorded attempts.
- Two planted faults stay listed misses. The deep n-well tied to vss moves no row, and M2 lengthened in the schematic alone is refused by signoff's netlist check, which its fault check does not count.
- The gain step for strong blockers, which the specification announces, is not built yet.
- The IIP3 stretch row is met, and SFDR misses 62 dB at ss_cold (61.0 dB).

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending, with its best figure or the reason.

| configuration | kind | what it judges |
|---|---|---|
| signoff/clinicfold.toml | models | every row and the blocker row, on the merged extraction, with rf_pair as a schematic cell for the model, and four planted circuit faults |
| signoff/lna_core.toml | analog | DRC, LVS, S21 on signoff's own flat extraction at tt, ss_cold and ff_hot, and one planted layout fault |

## Usage

Wall times are from this 8-core machine, shared with other runs for every row from make crossings down. One blocker run takes about 300 CPU-seconds, and it sets the wall time of make sim, make pex and make corners.

| command | what it does | wall time |
|---|---|---|
| `make sim` | every testbench at tt, extracting the core first if needed | 5 min |
| `make test` | pytest and `signoff run` on every configuration (CI) | 10 min |
| `make layout` | draws build/layout/lna_core.gds and prints the well areas | 2 s |
| `make lvs` | DRC and LVS of lna_core through signoff (Magic and netgen) | 10 s |
| `make pex` | the merged extraction, then every testbench at tt on it | 5 min |
| `make corners`, `make mismatch` | every testbench at five corners, S21 over 20 samples at tt | 5 min, 10 s |
| `make crossings` | every testbench at the seven crossings of the ranges | 10 min (`JOBS="-j 4"`) |
| `make linearity` | two-tone from -60 to -10 dBm per tone at five corners | 14 min (`JOBS="-j 3"`) |
| `make blocker` | the blocker testbench from -35 to -10 dBm at tt and ss_cold | 21 min (`JOBS="-j 2"`) |
| `make longtone` | two-tone with 4 us of settling against 100 ns, at tt and ss_cold | 19 min |
| `make model` | fits the model at five corners (runs/model.md) | 6 s |
| `make predict PIN=-30 BW=2e6` | gain, noise floor, IIP3, output IM3 and SFDR, at tt or `CORNER=` | 0.4 s |
| `make datasheet` | doc/datasheet.md and its plots from runs/, with no simulation | 2 s |

doc/design.md lists the other records.

`make predict` holds up to the level where that corner's sweep (runs/linearity_CORNER.md) leaves its 3:1 line through -45 dBm by 1 dB, and refuses a higher one: -28.3 dBm per tone at tt, -33.2 at ss_cold, -25.0 at ss_hot, -37.6 at ff_cold and -33.7 at ff_hot.

## Documents

doc/datasheet.md is the datasheet, doc/model.md the distortion model, doc/design.md the source files and testbenches, doc/floorplan.md the placement of lna_core, doc/design_review.rst the review's cases, and doc/failures.md the design failures with cause and fix. runs/ holds the recorded runs, each naming the command that made it.
