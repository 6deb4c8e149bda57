# clinicfold

clinicfold is a 2.4 GHz low-noise amplifier IP on SKY130 for the receiver of an implantable or body-worn medical radio, on a 0.6 V rail. A common-source nfet_01v8_lvt in an isolated p-well is folded into a common-gate pfet_01v8 in its own n-well, and res_high_po dividers forward-bias both wells for moderate inversion. Its main figure is input IIP3 at typical, -1.6 dBm at 0.741 mW, extracted. The gain_low pin steps the gain down by 11.1 to 14.8 dB. The drawn core meets every binding row extracted at the five corners.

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

The DC block is a 10 pF board capacitor, so the pad is M1's gate.

## Results

Every figure is extracted, from `make corners` (runs/corners.md), which CI's `signoff run` repeats (runs/signoff_table.md). The corners are tt (0.60 V, 27 C), ss_cold (0.57 V, 0 C), ss_hot (0.57 V, 70 C), ff_cold (0.63 V, 0 C) and ff_hot (0.63 V, 70 C).

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | 6 | 9.83 | 6.38 | 7.86 | 9.27 | 9.12 |
| S21 at tt, 0.57 to 0.63 V and 0 to 70 C, least (dB) | 9 | 9.07 | | | | |
| worst S11 in band (dB) | -8 | -10.64 | -11.23 | -10.19 | -10.30 | -10.98 |
| least Rollett K, 0.1 to 10 GHz | 1 | 2.56 | 2.90 | 3.14 | 2.16 | 2.34 |
| NF at 2.44 GHz (dB) | 5.5 | 3.45 | 4.13 | 4.28 | 3.18 | 3.48 |
| IIP3 at -45 dBm per tone (dBm) | -18, stretch -13 at tt | -1.56 | -15.59 | -8.46 | -9.61 | -6.66 |
| gain after power-up (dB) | 9 at tt, 6 | 9.79 | 6.32 | 7.79 | 9.25 | 9.09 |
| gain change beside a -25 dBm blocker (dB) | within 1, own row | -0.01 | 0.74 | 0.22 | 0.20 | 0.04 |
| supply power (mW) | 1.2 at tt | 0.741 | 0.386 | 0.618 | 0.866 | 1.087 |
| body current (uA) | 20 at ff_hot | 2.76 | 0.84 | 5.59 | 2.82 | 10.21 |
| vdd less v(iref_n) (V) | 0.1, own row | 0.101 | 0.048 | 0.051 | 0.158 | 0.151 |
| v(iref_p) (V) | 0.1, own row | 0.133 | 0.019 | 0.089 | 0.206 | 0.294 |
| S21 at 2.44 GHz, low gain (dB) | | -4.82 | -5.64 | -6.94 | -3.85 | -1.97 |
| gain step at 2.44 GHz (dB) | 10 to 16 | 14.65 | 12.02 | 14.80 | 13.12 | 11.09 |
| worst S11 in band, low gain (dB) | -8 | -11.05 | -8.63 | -10.47 | -10.91 | -12.04 |
| least Rollett K, low gain | 1 | 12.64 | 10.53 | 13.07 | 11.68 | 9.66 |
| NF at 2.44 GHz, low gain (dB) | 15 | 7.84 | 7.29 | 9.47 | 7.08 | 6.92 |
| IIP3 at -45 dBm per tone, low gain (dBm) | -18, own row | -13.11 | -13.02 | -11.92 | -13.81 | -12.58 |
| gain change beside a -20 dBm blocker, low gain (dB) | within 1 | +1.87 | +1.16 | +2.05 | +2.47 | +1.84 |
| supply power, low gain (mW) | 1.2 at tt | 0.836 | 0.404 | 0.581 | 1.131 | 1.401 |
| low-gain over high-gain supply power | 0.9 to 1.1, own row | 1.128 | 1.045 | 0.941 | 1.306 | 1.289 |
| gain settled after gain_low rises (ns) | 1000 | 85 | 650 | 142 | 55 | 49 |
| gain settled after gain_low falls (ns) | 1000 | 1048 | 1153 | 962 | 1284 | 1224 |

The least margins are 0.07 dB on S21 at typical (0.57 V, 0 C) and 0.38 dB at ss_cold. The body current is 10.21 uA at ff_hot (limit 20 uA), of which 0.61 uA is the bipolars' collector current.

## Ports

| pin | direction | description |
|---|---|---|
| rf_in | input | board side of the DC block, 50 ohm |
| rf_out | output | into the 50 ohm mixer stand-in |
| vdd | supply | 0.57 to 0.63 V, also the deep n-well |
| vss | supply | ground and substrate |
| iref_n | input | 20.6 uA at tt into the NMOS mirror (1:27), rising as T^1.4 |
| iref_p | output | 23 uA at tt out of the PMOS mirror (1:27) |
| gain_low | input | 0.6 V CMOS, high selects low gain, about 45 fF, timed with an inverter of nfet_01v8_lvt 1/0.15 and pfet_01v8_lvt 1/0.35 |

lna_core also brings out rf_pad, src, fold and tank for the coils, pw and nw for the well junctions, and the divider taps tapn and tapp.

## Integration

- rf_pad carries no ESD protection. The 80 fF on rf_pad (spice/lna.spice) stands for a bare bond pad and its landing. Each diode that the chip adds there loads M1's gate and moves the match.
- The current source into iref_n keeps vdd less v(iref_n) of compliance, and the sink at iref_p keeps v(iref_p) (Results, runs/corners.md). At ss_cold these are 48 mV and 19 mV, under our own 0.1 V rows.
- Every figure is taken with bench_refs (benches/refs.spice), 1:1 mirrors of pfet_01v8_lvt into iref_n and nfet_01v8_lvt out of iref_p, 400/2 um in 40 fingers, which deliver about 20.6 and 23 uA at tt and lose current as a pin nears its rail. At ss_cold they leave I1 at 0.351 mA and I2 at 0.296 mA (0.561 and 0.624 mA at tt, runs/corners.md), and the slow-corner figures hold for a source that keeps at least that current.

- gain_low high turns M2 off and hands the fold to a steering pair (doc/gain_step.md). M1 keeps its swing, so a -20 dBm blocker expands the wanted tone by over 1 dB in the low-gain mode. The pair runs at full gate drive, so low-gain power is up to 31 % higher (ff_cold).

## The drawn core

lna_core is 14,809 um2 (`signoff run signoff/lna_core.toml`), DRC-clean, and LVS matches. Its p-well is 363 um2 and its n-well 992 um2, as in spice/wells.spice.

![lna_core](doc/lna_core_layout.png)

## Verdict

Every binding row is met extracted at the five corners, and S21 at typical holds 9 dB over 0.57 to 0.63 V and 0 to 70 C. signoff/clinicfold.toml ends in SIGNOFF OPEN and signoff/lna_core.toml in SIGNOFF PASS. signoff/pending lists each open item with its best figure: two gain-step rows, our reference-pin and power-ratio rows, the crossing sf_cold, two planted faults and the SFDR stretch.

## Sign-off

The project needs the machine's `signoff` command, which is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending.

## Usage

Wall times are from this 8-core machine (runs/ci_time.md).

| command | what it does | wall time |
|---|---|---|
| `make sim` | S-parameters, NF and two-tone at tt in both modes | 60 s |
| `make pex` | draws and extracts the core, then `make sim` | 71 s |
| `make test` | pytest and `signoff run` (CI) | 23 min, 72 on two cores |
| `make corners` | every testbench at five corners in both modes | 15 min |
| `make model` | the model at five corners in both modes | not timed |
| `make linearity` | two-tone and single-tone level sweeps | not timed |
| `make predict PIN=-30 BW=2e6` | gain, noise floor, IIP3, output IM3 and SFDR (`CORNER=`, `GAIN=low`) | 0.4 s |
| `make datasheet` | doc/datasheet.md from runs/ | 2 s |

## Documents

doc/ holds the datasheet, model, design notes, floorplan, design review and design failures, runs/ the recorded runs and studies/ the one-off studies, each naming its command.
