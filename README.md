# clinicfold

clinicfold is a 2.4 GHz low-noise amplifier IP on SKY130 for the receiver of an implantable or body-worn medical radio. It runs from a 0.6 V rail. A source-degenerated common-source nfet_01v8_lvt in an isolated p-well is folded into a common-gate pfet_01v8 in its own n-well, so each RF device has the whole rail across it. Both wells are forward biased from res_high_po dividers, which lowers the thresholds far enough for the devices to conduct in moderate inversion. Its main figure is input IIP3 at under 1 mW of supply power (0.86 mW at typical).

This is a first cut on transistors, simulated on the schematic at every corner. The core is not drawn yet and the model is not built yet.

## Block diagram

```
             off-chip                       lna_core (to be drawn)                      lumped
 rf_in ──50Ω── Lg 8.1 nH ── rf_pad ── Cin ── gate ── M1 nfet_01v8_lvt 240/0.25 (p-well over DNW)
                                                      │ drain = fold ── Lm 5.4 nH ── vdd
                                                      │ source = src ── Ls 1.1 nH ── vss
                                                   fold ── M2 pfet_01v8 696/0.15 source (n-well)
                                                           M2 drain = tank ── Lo 6.9 nH ── vss
                                                           tank ── C1 ── rf_out ── C2 ── vss
 iref_n ── mirror_n (in M1's p-well) ── Rgn ── gate      body_bias ── Rbn ── p-well, Cbn to src
 iref_p ── mirror_p (in M2's n-well) ── Rgp ── M2 gate   body_bias ── Rbp ── n-well, Cbp to vss
```

| file | contents |
|---|---|
| spice/rf_pair.spice | M1, M2, Cadd and the fold capacitor |
| spice/mirror_n.spice | NMOS reference (8 repeated units), gate feed Rgn, decoupling |
| spice/mirror_p.spice | PMOS reference (13 repeated units), gate feed Rgp, bypass Cg2 |
| spice/body_bias.spice | both well dividers, feeds Rbn and Rbp, bypasses Cbn and Cbp |
| spice/lna_core.spice | the four blocks, Cin, the output tap C1 and C2, wire loads |
| spice/coil.spice | lumped coil with its Q at 2.44 GHz (gate coil 30, the others 8) |
| spice/wells.spice | the kit's p-well and n-well junction diodes with the planned well areas |
| spice/lna.spice | lna_core, wells, coils, pad and route loads |

## Ports

| pin | direction | description |
|---|---|---|
| rf_in | input | antenna side of the gate coil, 50 ohm |
| rf_out | output | tap into the 50 ohm mixer stand-in |
| vdd | supply | 0.6 V nominal, 0.57 V to 0.63 V, also ties the deep n-well |
| vss | supply | ground and substrate |
| iref_n | input | about 25 uA into the NMOS mirror, at least 0.1 V below vdd |
| iref_p | output | about 25 uA out of the PMOS mirror, at least 0.1 V above vss |

## Results

Every figure below comes from `signoff run signoff/clinicfold.toml` on the schematic (no layout is extracted yet), as recorded in runs/signoff_table.md. The typical corner is 0.60 V and 27 C, ss_cold is 0.57 V and 0 C, ss_hot 0.57 V and 70 C, ff_cold 0.63 V and 0 C, ff_hot 0.63 V and 70 C.

| figure | limit | tt | worst corner | source |
|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | 9 at tt, 6 at every corner | 9.15 | 6.33 (ss_cold) | schematic |
| S21 over 20 mismatch samples (dB) | 6 | 8.93 lowest | | schematic |
| worst S11, 2.400 to 2.4835 GHz (dB) | -8 | -9.48 | -8.14 (ff_hot) | schematic |
| least Rollett K, 0.1 to 10 GHz | 1 | 7.94 | 5.75 (ff_hot) | schematic |
| largest \|Delta\|, 0.1 to 10 GHz | 1 | 0.998 | 0.998 | schematic |
| NF at 2.44 GHz (dB) | 5.5 | 3.29 | 4.14 (ss_hot) | schematic |
| IIP3, -45 dBm per tone (dBm) | -18, stretch -13 at tt | -8.4 | -17.1 (ss_cold) | schematic |
| supply power (mW) | 1.2 | 0.86 | | schematic |
| body current at ff_hot (uA) | 20 | | 1.54 | schematic |
| gain after power-up (dB) | 9 at tt, 6 at every corner | 9.12 | 6.31 (ss_cold) | schematic |
| vdd less v(iref_n) (V) | 0.1 | 0.104 | 0.047 (ss_cold), missed | schematic |
| v(iref_p) (V) | 0.1 | 0.110 | 0.012 (ss_cold), missed | schematic |

An operating point run by hand at tt (ngspice on lna.spice with the testbench references, not recorded in runs/) gives I1 = 0.76 mA and I2 = 0.63 mA, the p-well at 0.53 V and the n-well at 0.066 V, 0.52 V below M2's source at 0.586 V.

Note that the two-tone level sweep at tt (runs/linearity.md, `make linearity`) shows IM3 rising 22 dB between -42 and -40 dBm per tone. IIP3 reads -8.4 dBm at -42 dBm and below, and -16.5 dBm at -40 and -35 dBm. The step follows the n-well's forward bias (doc/failures.md), and until it is understood the -8.4 dBm figure holds only below -42 dBm per tone.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. It judges every row of the specification from the testbenches in benches/. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending, which lists each row not met, with its best figure, and each part not built yet.

The locked limits in signoff/clinicfold.limits.toml are a copy of the specification's and are never edited here.

## Usage

| command | what it does |
|---|---|
| `make test` | pytest on the measurement package, then `signoff run` on every configuration in signoff/ (this is the test command that CI runs) |
| `make sim` | every testbench at tt, printing its figures |
| `make linearity` | the two-tone testbench from -60 to -30 dBm at tt, recorded in runs/linearity.md |
| `make record` | copies the last run's table into runs/signoff_table.md |

The Python packages (numpy, scipy, scikit-rf, matplotlib, pytest) are installed by `make` from requirements.txt. ngspice 45, the sky130A kit under $PDK_ROOT and `signoff` must be on the machine.

## Testbenches

| testbench | what it runs | figures |
|---|---|---|
| sp | .sp from 0.1 to 10 GHz and on a 0.5 MHz grid across the band | s21_db, s11_db, k_min, delta_max |
| noise | .noise at 2.44 GHz, source resistor held at 290 K, noiseless load | nf_db |
| twotone | 2.42 and 2.46 GHz at -45 dBm each, 20 ns settling, 50 ns coherent window | iip3_dbm, im3_dbc |
| powerup | vdd and references ramp in 1 us, a -45 dBm tone at 2.44 GHz from 5 us | power_mw, body_ua, gain_db, v_iref_n, v_iref_p, iref_n_headroom |

The reference currents come from kit transistors in weak inversion on a supply that follows vdd, so a mirror pin that leaves the rails loses its current as it would on chip. Every testbench sets `rs = 0` on the kit's two well-diode models, whose series resistance is otherwise a few picoohms and breaks the operating point (doc/failures.md).

## Documents

- doc/design_review.rst: the review's cases with their fixes and coverage.
- doc/failures.md: design failures met so far, with cause and fix.
- runs/: recorded runs (device sweeps, level sweep, the bipolar check, the sign-off table).
