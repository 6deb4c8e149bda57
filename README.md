# clinicfold

clinicfold is a 2.4 GHz low-noise amplifier IP on SKY130 for the receiver of an implantable or body-worn medical radio, on a 0.6 V rail. A common-source nfet_01v8_lvt in an isolated p-well is folded into a common-gate pfet_01v8 in its own n-well, and res_high_po dividers forward-bias both wells for moderate inversion. Its main figure is input IIP3 at typical, -5.6 dBm at 0.710 mW, extracted. The gain_low pin steps the gain down by 10.9 to 14.8 dB. The drawn core meets every binding row extracted at the five corners.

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
 gain_low ── inverters ── M2's gate pull-up, the pass, the pair's bias
                        fold ── Mt pfet_01v8_lvt ── tank,  fold ── Md pfet_01v8_lvt ── vss
```

The DC block is a 10 pF board capacitor (C0G 0402, 0.4 nH, 0.25 ohm), so the pad is M1's gate.

## Results

Every figure is extracted, from `make corners` (runs/corners.md), which CI's `signoff run signoff/clinicfold.toml` repeats (runs/signoff_table.md). The corners are tt (0.60 V, 27 C), ss_cold (0.57 V, 0 C), ss_hot (0.57 V, 70 C), ff_cold (0.63 V, 0 C) and ff_hot (0.63 V, 70 C).

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | 9 at tt, 6 | 9.40 | 6.38 | 7.14 | 9.27 | 7.92 |
| worst S11 in band (dB) | -8 | -9.99 | -11.23 | -9.25 | -10.30 | -9.31 |
| least Rollett K, 0.1 to 10 GHz | 1 | 2.60 | 2.90 | 3.24 | 2.16 | 2.45 |
| NF at 2.44 GHz (dB) | 5.5 | 3.61 | 4.13 | 4.61 | 3.18 | 3.89 |
| IIP3 at -45 dBm per tone (dBm) | -18, stretch -13 at tt | -5.59 | -15.59 | -9.71 | -9.61 | -9.80 |
| gain after power-up (dB) | 9 at tt, 6 | 9.35 | 6.32 | 7.07 | 9.25 | 7.90 |
| gain change beside a -25 dBm blocker (dB) | within 1, own row | 0.11 | 0.74 | 0.40 | 0.20 | 0.32 |
| supply power (mW) | 1.2 at tt | 0.710 | 0.386 | 0.580 | 0.866 | 0.980 |
| body current (uA) | 20 at ff_hot | 2.77 | 0.84 | 5.60 | 2.82 | 10.25 |
| vdd less v(iref_n) (V) | 0.1, own row | 0.107 | 0.048 | 0.061 | 0.158 | 0.169 |
| v(iref_p) (V) | 0.1, own row | 0.133 | 0.019 | 0.088 | 0.206 | 0.294 |
| S21 at 2.44 GHz, low gain (dB) | | -5.22 | -5.64 | -7.62 | -3.85 | -2.96 |
| gain step at 2.44 GHz (dB) | 10 to 16 | 14.62 | 12.02 | 14.76 | 13.12 | 10.88 |
| worst S11 in band, low gain (dB) | -8 | -10.66 | -8.63 | -9.76 | -10.91 | -11.35 |
| least Rollett K, low gain | 1 | 12.82 | 10.53 | 13.51 | 11.68 | 9.97 |
| NF at 2.44 GHz, low gain (dB) | 15 | 8.15 | 7.29 | 10.04 | 7.08 | 7.65 |
| IIP3 at -45 dBm per tone, low gain (dBm) | -18, own row | -13.17 | -13.02 | -12.56 | -13.81 | -12.83 |
| gain change beside a -20 dBm blocker, low gain (dB) | within 1 | +2.04 | +1.16 | +2.34 | +2.47 | +2.06 |
| supply power, low gain (mW) | 1.2 at tt | 0.803 | 0.404 | 0.541 | 1.131 | 1.288 |
| low-gain over high-gain supply power | 0.9 to 1.1, own row | 1.132 | 1.045 | 0.934 | 1.306 | 1.314 |
| gain settled after gain_low rises (ns) | 1000 | 86 | 650 | 142 | 55 | 49 |
| gain settled after gain_low falls (ns) | 1000 | 1038 | 1153 | 955 | 1284 | 1192 |

The least margins are 0.40 dB on S21 at tt and 0.38 dB at ss_cold. The body current is 10.25 uA at ff_hot (limit 20 uA), of which 0.62 uA is the bipolars' collector current. At -30 dBm per tone the model's output IM3 lies within 0.5 dB of the two-tone sweep at tt and ss_cold in both modes (runs/linearity_*.md).

## Ports

| pin | direction | description |
|---|---|---|
| rf_in | input | board side of the DC block, 50 ohm |
| rf_out | output | into the 50 ohm mixer stand-in |
| vdd | supply | 0.57 to 0.63 V, also the deep n-well |
| vss | supply | ground and substrate |
| iref_n | input | 19 uA into the NMOS mirror (1:27) |
| iref_p | output | 23 uA out of the PMOS mirror (1:27) |
| gain_low | input | 0.6 V CMOS, high selects low gain, about 45 fF |

lna_core also brings out rf_pad, src, fold and tank for the coils, pw and nw for the well junctions, and the divider taps tapn and tapp.

## Integration

- rf_pad carries no ESD protection. The 80 fF on rf_pad (spice/lna.spice) stands for a bare bond pad and its landing, with no diode. Each diode that the chip adds there loads M1's gate and moves the match.
- The current source into iref_n keeps vdd less v(iref_n) of compliance, and the sink at iref_p keeps v(iref_p) (Results, runs/corners.md). At ss_cold these are 48 mV and 19 mV, under our own 0.1 V rows.

- gain_low high turns M2 off and hands the fold to a steering pair, Mt to the tank and Md to vss (doc/gain_step.md). M1 keeps its swing, so a -20 dBm blocker still expands the wanted tone by more than 1 dB in the low-gain mode. The pair runs at full gate drive, so low-gain power is up to 31 % higher (ff_hot).

## The drawn core

lna_core is 14,809 um2 (`signoff run signoff/lna_core.toml`), DRC-clean, and LVS matches. Its p-well is 363 um2 and its n-well 992 um2, as in spice/wells.spice.

![lna_core](doc/lna_core_layout.png)

## Verdict

Every binding row is met extracted at the five corners. signoff/clinicfold.toml ends in SIGNOFF OPEN and signoff/lna_core.toml in SIGNOFF PASS. signoff/pending lists the open items with their best figures: two gain-step rows and our two reference-pin rows after three recorded attempts each, our power-ratio row, whose mirror bias is not drawn yet, the crossing sf_cold, two planted faults and the SFDR stretch.

## Sign-off

The project needs the machine's `signoff` command, which is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending.

## Usage

Wall times are from fresh clones on this 8-core machine (runs/ci_time.md).

| command | what it does | wall time |
|---|---|---|
| `make sim` | S-parameters, NF and two-tone at tt in both modes | 60 s |
| `make pex` | draws and extracts the core, then `make sim` | 71 s |
| `make test` | pytest and `signoff run` (CI) | 24 min, 55 on two cores |
| `make corners` | every testbench at five corners in both modes | 13 min |
| `make model` | the model at five corners in both modes | not timed |
| `make linearity` | two-tone and single-tone level sweeps | not timed |
| `make predict PIN=-30 BW=2e6` | gain, noise floor, IIP3, output IM3 and SFDR (`CORNER=`, `GAIN=low`) | 0.4 s |
| `make datasheet` | doc/datasheet.md from runs/ | 2 s |

`make sim` fails when a testbench cannot run, a figure is missing or a row misses at tt. `make predict` answers up to the lower of the level where the model's IM3 leaves the two-tone sweep by 2 dB and the level where the single-tone gain moves by 1 dB.

## Documents

doc/ holds the datasheet, the model, the design files and records, the floorplan, the design review and the design failures. runs/ holds the recorded runs and studies/ the one-off studies, each naming its command.
