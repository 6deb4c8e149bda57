# clinicfold

clinicfold is a 2.4 GHz low-noise amplifier IP on SKY130 for the receiver of an implantable or body-worn medical radio. It runs from a 0.6 V rail. A source-degenerated common-source nfet_01v8_lvt in an isolated p-well is folded into a common-gate pfet_01v8 in its own n-well, so each RF device has the whole rail across it. Both wells are forward biased from res_high_po dividers, which lowers the thresholds far enough for the devices to conduct in moderate inversion. Its main figure is input IIP3 at under 1 mW of supply power (0.92 mW at typical).

The core is drawn by one Magic script, is clean in DRC and LVS, and every row of the specification is judged on its extraction at the five corners (see Results). A Python model of the amplifier's distortion, fitted at each corner from block runs, predicts its IIP3 within 1.5 dB of the two-tone transient at every corner (see Model), and doc/datasheet.md is the datasheet.

## Block diagram

```
            board                           lna_core (drawn)                           lumped
 rf_in ──50Ω── Cblock 10 pF ── Lg 7.36 nH ── rf_pad = gate ── M1 nfet_01v8_lvt 270/0.2 (p-well over DNW)
                                                 │ drain = fold ── Lm 3.96 nH ── vdd
                                                 │ source = src ── Ls 1.29 nH ── vss
                                              fold ── M2 pfet_01v8 696/0.15 source (n-well)
                                                      M2 drain = tank ── Lo 5.29 nH ── vss
                                                      tank ── C1 ── rf_out ── C2 ── Rs ── vss
 iref_n ── mirror_n (in M1's p-well) ── Rgn ── gate     body_bias ── Rbn ── p-well, Cbn + Rdamp to src
 iref_p ── mirror_p (in M2's n-well) ── Rgp ── M2 gate  body_bias ── Rbp ── n-well, Cbp to vss
```

The DC block is a board capacitor beside the gate coil (10 pF C0G 0402, modelled with 0.4 nH and 0.25 ohm), so the pad is M1's gate and no MIM plate loads it. Its loss is part of every figure below.

| file | contents |
|---|---|
| spice/rf_pair.spice | M1 (54 fingers of 5 um), M2 (696 fingers of 1 um), the fold capacitor |
| spice/mirror_n.spice | NMOS reference (two units of M1's finger) and the shorted dummies of M1's rows, gate feed Rgn, decoupling |
| spice/mirror_p.spice | PMOS reference (13 repeated units), gate feed Rgp, bypass Cg2 |
| spice/body_bias.spice | both well dividers and feeds as drawn segments, Cbn with its damping resistor, Cbp |
| spice/lna_core.spice | the four blocks, the output divider C1 and C2, and Rs, which damps the output above the band (the drawn cell) |
| spice/coil.spice | lumped coil with its Q at 2.44 GHz (gate coil 30, the others 8), and the board DC block |
| spice/wells.spice | the kit's p-well and n-well junction diodes with the drawn well areas, and the vertical bipolars of the forward-biased sources |
| spice/lna.spice | lna_core, wells, board parts, coils, pad and route loads |
| layout/lna_core.tcl | the Magic script that draws lna_core from the kit's device generators |

The junction areas and perimeters in the schematic follow Magic's extraction of the drawing, which counts the gate edges, and every res_high_po is written as the segments that are drawn, because each segment adds its end resistance.

## Ports

| pin | direction | description |
|---|---|---|
| rf_in | input | antenna side of the board DC block, 50 ohm |
| rf_out | output | tap into the 50 ohm mixer stand-in |
| vdd | supply | 0.6 V nominal, 0.57 V to 0.63 V, also ties the deep n-well |
| vss | supply | ground and substrate |
| iref_n | input | about 29 uA into the NMOS mirror, at least 0.1 V below vdd |
| iref_p | output | about 25 uA out of the PMOS mirror, at least 0.1 V above vss |

lna_core also brings out rf_pad, src, fold and tank for the board and lumped parts, pw and nw for the well junctions, and tapn and tapp, the divider taps that the power-up testbench probes.

## Results

Every extracted figure below comes from `signoff run signoff/clinicfold.toml` on lna_core extracted from its layout by `signoff extract` (Magic, capacitance only, M1 and M2 finger by finger), with the board parts, coils, pad and well junctions of spice/lna.spice around it. That table is recorded in runs/signoff_table.md. The typical corner is 0.60 V and 27 C, ss_cold is 0.57 V and 0 C, ss_hot 0.57 V and 70 C, ff_cold 0.63 V and 0 C, ff_hot 0.63 V and 70 C. The model columns come from `make model` on the same netlists (runs/model.md).

| figure | limit | tt | tt model | ss_cold | ss_cold model | ss_hot | ss_hot model | ff_cold | ff_cold model | ff_hot | ff_hot model |
|---|---|---|---|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | 9 at tt, 6 | 9.82 | 9.82 | 6.56 | 6.56 | 8.20 | 8.20 | 9.33 | 9.33 | 8.29 | 8.29 |
| worst S11 in band (dB) | -8 | -9.54 | | -10.36 | | -8.65 | | -9.85 | | -9.08 | |
| least Rollett K, 0.1 to 10 GHz | 1 | 2.67 | | 3.13 | | 3.26 | | 2.21 | | 2.34 | |
| largest \|Delta\| | 1 | 0.998 | | 0.998 | | 0.998 | | 0.998 | | 0.998 | |
| NF at 2.44 GHz (dB) | 5.5 | 3.26 | 3.08 | 3.90 | 4.04 | 4.21 | 4.21 | 2.86 | 2.54 | 3.49 | 3.19 |
| IIP3 at -45 dBm per tone (dBm) | -18, stretch -13 at tt | -4.2 | -4.1 | -17.2 | -17.0 | -5.9 | -4.4 | -5.5 | -4.4 | -4.5 | -3.9 |
| SFDR in 2 MHz (dB) | stretch 62 | | 69.2 | | 60.0 | | 68.3 | | 69.4 | | 69.3 |
| gain after power-up (dB) | 9 at tt, 6 | 9.78 | | 6.51 | | 8.14 | | 9.31 | | 8.27 | |
| supply power (mW) | 1.2 at tt | 0.917 | | 0.467 | | 0.725 | | 1.107 | | 1.232 | |
| body current (uA) | 20 at ff_hot | 2.45 | | 0.77 | | 5.13 | | 2.57 | | 9.44 | |
| vdd less v(iref_n) (V) | 0.1 | 0.103 | | 0.047 | | 0.059 | | 0.151 | | 0.162 | |
| v(iref_p) (V) | 0.1 | 0.111 | | 0.013 | | 0.071 | | 0.180 | | 0.274 | |

Supply power is 0.917 mW at typical (limit 1.2 mW), and the summed body current 9.44 uA at ff_hot (limit 20 uA), of which 0.61 uA is the bipolars' collector current. That figure rests on the junctions of the kit's BSIM4 cards, which run beyond their qualified forward bias (doc/datasheet.md). The kit's own pw2nd and pd2nw diodes, given the source areas and perimeters of M1 and M2 without their gate edges, carry 8.1 uA at ff_hot against 6.6 uA from the MOS cards; counting the gate edges as field sidewall they carry 31 uA, which would exceed the 20 uA row (runs/junction_check.md). The power and body current of the other corners are listed for reference; the specification sets them at typical and at ff_hot. The lowest S21 over 20 mismatch samples at typical is 9.47 dB (sigma 0.19 dB, runs/mismatch.md). K stays above 2.2 to 20 GHz at every corner, with its minimum between 2.3 and 2.9 GHz (runs/wideband_k.md). At the three crossings (slow and cold with low passives, fast and hot at 0.57 V, fast and cold with high passives) S21, S11, K, NF, power and body current stay met (runs/crossings.md); the two-tone bench was not run there.

The least margins are 0.56 dB on S21 at ss_cold, 0.65 dB on S11 at ss_hot, 0.82 dB on S21 at typical and 0.84 dB on IIP3 at ss_cold. On the extracted core the two-tone bench takes about 11 minutes a corner with the five corners side by side, and the CI run of 8853b55 (`bash .ci/run` in a fresh clone) took 56 minutes. Its Newton tolerances are tightened, because the IM3 at the output is under a microvolt, and at the defaults the IIP3 moved by up to 0.2 dB with the step (doc/failures.md).

The two reference-pin rows are the project's own. Three attempts did not bring them 0.1 V inside the rails at the slow corners, so they are marked out of reach (doc/failures.md).

The two-tone level sweep at tt on the extracted core follows one 3:1 line from -60 to -30 dBm per tone, with IIP3 from -4.15 to -3.45 dBm and no numerical floor down to IM3 of -162 dBm (runs/linearity_tt.md), and the model's lines lie on its points (doc/datasheet.md). The sweep at ss_cold (runs/linearity_ss_cold.md) and the long two-tone runs that check the settling of the bench (runs/twotone_long.md) were run on the schematic of the four blocks before the core was drawn, and were not rerun extracted: a 4 us run of the extracted core would take about five hours. runs/linearity_tt.md was made before the bench's Newton tolerances were tightened, when the bench read IIP3 0.05 dB higher at tt. The bench as it stands has a numerical IM3 floor near -143 dBm, so it does not serve for sweeps below -50 dBm per tone (doc/failures.md). Earlier versions showed an IM3 step near -41 dBm at tt, where the tank swing reached M2's n-well. With the drawn drain junction in the model it no longer appears (doc/failures.md, runs/m2_drain_twotone.md). A window that started after 20 ns read IIP3 0.7 dB low at tt, so the bench settles for 100 ns.

### The drawn core

lna_core is 14,809 um2 (`signoff run signoff/lna_core.toml`, figure lna_core.area_um2), and that configuration ends in SIGNOFF PASS. It has zero DRC errors in the kit's KLayout deck and Magic's full rules, and LVS matches the schematic. Its p-well is 363 um2 and its n-well 992 um2, as spice/wells.spice holds them.

![lna_core](doc/lna_core_layout.png)

Two changes made the extracted core stable (doc/failures.md). Each source and drain strip of M2 is contacted in metal 1 at one end only, which halves the fold-tank coupling to 79 fF, and Rs (about 80 ohm) under C2's bottom plate makes the output lossy far above the band. Without them M2, which Magic extracts as 696 one-finger devices with their bodies grounded finger by finger, gave a negative output from 5 to 8 GHz. Row B's end dummies in M1's p-well are tied to the well, because Magic writes zero area on dummies that share a diffusion and the kit's models then give each of them a body current of about 0.3 uA at ss_cold.

## Model

clinicfold/model.py predicts S21, NF and IIP3 at each corner from the same netlist that the testbenches simulate. It is the method of nonlinear currents on a linear network that ngspice solves:

- The operating point and the network functions come from AC runs of the whole amplifier (the extracted core, coils, pad and well junctions, devices linearised): from the source to the control voltages of M1 (vgs, vbs, vds) and M2 (vsg, vsb, vsd) at both tones, and from a unit current at each terminal of M1 and M2 to those voltages and to rf_out at the tone spacing (40 MHz), near twice the carrier and at both IM3 frequencies.
- The devices' nonlinearity comes from block runs of rf_pair, which stays listed as a schematic cell. Each device is held at the amplifier's operating point and three of its terminal voltages step over a 7 x 7 x 7 grid of 10 mV (M2 is driven from its source). Fifth-order fits give the second and third derivatives of the drain current, the terminal charges, and each junction's current and charge.
- The second-order currents produce second-order control voltages at the tone spacing and near twice the carrier through the source, p-well, n-well and fold impedances. Those voltages mix with the first-order ones, and together with the cubic terms they give the third-order currents at 2f1 - f2 and 2f2 - f1, which the network carries to rf_out. IIP3 is read from the larger IM3 product, as the two-tone bench reads it.
- NF counts the channel noise of M1 and M2 (from .noise of the block) and the loss resistors of the coils and the board capacitor, through the same network functions. The other resistors and devices of the core are left out, so it reads up to 0.3 dB below the noise bench.
- S21 is the gain of the linearised network, so it equals the sp bench's.

The tests in tests/test_model.py hold the method to the closed-form intercept of a degenerated stage (inductive and capacitive source impedance), and show that doubling g3 or g2^2 misses it by more than 0.5 dB.

| corner | IIP3, two-tone (dBm) | IIP3, model (dBm) | error (dB) | NF, .noise (dB) | NF, model (dB) | SFDR in 2 MHz (dB) |
|---|---|---|---|---|---|---|
| tt | -4.17 | -4.11 | 0.06 | 3.26 | 3.08 | 69.2 |
| ss_cold | -17.16 | -16.98 | 0.17 | 3.90 | 4.04 | 60.0 |
| ss_hot | -5.88 | -4.40 | 1.48 | 4.21 | 4.21 | 68.3 |
| ff_cold | -5.48 | -4.37 | 1.10 | 2.86 | 2.54 | 69.4 |
| ff_hot | -4.49 | -3.92 | 0.56 | 3.49 | 3.19 | 69.3 |

The two-tone column is the twotone bench of `signoff run signoff/clinicfold.toml` (runs/signoff_table.md), the model columns are `make model` (runs/model.md), and SFDR is 2/3 (IIP3 - (-174 dBm + NF + 63 dB)) from the model's IIP3 and NF. In CI the model bench runs its own two-tone transient on the same netlist and prints iip3_error_db, which the row model_iip3 holds to 2 dB at every corner. In the run recorded in runs/signoff_table.md the bench's own two-tone runs gave the same IIP3 as the twotone bench at every corner, and iip3_error_db came to 0.06, 0.17, 1.48, 1.10 and 0.56 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot. signoff's table marks the two model rows "on the schematic" because the bench's cells include rf_pair as a schematic cell. Its network runs and its two-tone run use the extracted core. The SFDR stretch of 62 dB is missed at ss_cold, where IIP3 falls to -17 dBm with half the typical current.

The channels alone do not predict IIP3. With only the two drain currents the model reads -6.3 dBm at tt. M2's gate and drain charges and its forward-biased source junction carry IM3 currents of the same size as the channels, and they partly cancel (doc/failures.md).

`make model` fits the model at every corner without its two-tone run (about two minutes) and writes runs/model.md. `make predict PIN=-30 BW=2e6` then prints gain, noise floor, IIP3, output IM3 and SFDR at that input level per tone and bandwidth, at tt or at `CORNER=ss_cold` and the other corners.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. It judges every row of the specification from the testbenches in benches/. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending, which lists each row not met, with its best figure, and each part not built yet.

| configuration | kind | what it judges |
|---|---|---|
| signoff/clinicfold.toml | models | every row of the specification, on lna_core extracted from its layout, with rf_pair as a schematic cell for the model's block runs, and three planted circuit faults |
| signoff/lna_core.toml | analog | the drawn core: DRC, LVS, S21 of the amplifier on the extracted core at tt, ss_cold and ff_hot, and one planted layout fault |

The locked limits in signoff/clinicfold.limits.toml and signoff/lna_core.limits.toml are copies of the specification's and are never edited here.

## Usage

| command | what it does |
|---|---|
| `make test` | draws the core, runs pytest, then `signoff run` on every configuration in signoff/ (this is the test command that CI runs) |
| `make sim` | every testbench at tt, printing its figures |
| `make layout` | draws lna_core into build/layout/lna_core.gds and prints the well areas |
| `make linearity` | the two-tone testbench from -60 to -30 dBm per tone at tt and ss_cold (`LINEARITY_CORNERS=tt` for one), recorded in runs/ |
| `make corners`, `make mismatch` | every testbench at the five corners, and S21 over 20 fixed-seed samples at tt, recorded in runs/ (on the extracted core the two-tone bench takes about 10 minutes a corner) |
| `make crossings` | the sp, noise and power-up testbenches at slow and cold with low passives, fast and hot at 0.57 V, and fast with high passives, recorded in runs/ |
| `make record` | copies the last run's table into runs/signoff_table.md |
| `make model` | fits the model at the five corners and writes runs/model.md |
| `make predict PIN=-30 BW=2e6` | gain, noise floor, IIP3, output IM3 and SFDR from runs/model.md, at tt or `CORNER=` |
| `make datasheet` | doc/datasheet.md, its plots and doc/clinicfold_tt.s2p from the records in runs/, with no simulation |
| `make sparams`, `make noise_sweep`, `make power_sweep`, `make power_model` | the datasheet's records: S-parameters to 20 GHz and the well voltages at five corners, NF across the band, and S21, NF, power and the model's IIP3 over the reference current at tt |

The Python packages (numpy, scipy, scikit-rf, spicelib, matplotlib, pytest) are installed by `make` from requirements.txt. scikit-rf reads the Touchstone files and spicelib the ngspice raw files, each after the package's own checks of the truncated and garbled files that those readers accept (clinicfold/sparams.py, clinicfold/rawfile.py). spicelib is licensed under the GPL 3.0 and serves only these measurement scripts, never the delivered netlists or layout. ngspice 45, Magic, netgen, the sky130A kit under $PDK_ROOT and `signoff` must be on the machine.

## Testbenches

| testbench | what it runs | figures |
|---|---|---|
| sp | .sp from 0.1 to 10 GHz and on a 0.5 MHz grid across the band | s21_db, s11_db, k_min, delta_max |
| noise | .noise at 2.44 GHz, source resistor held at 290 K, noiseless load | nf_db |
| twotone | 2.42 and 2.46 GHz at -45 dBm each, 100 ns settling and a 50 ns coherent window, steps of at most 3 ps with reltol 1e-6 and vntol 1e-10 | iip3_dbm, im3_dbc |
| powerup | vdd and references ramp in 1 us, a -45 dBm tone at 2.44 GHz from 5 us | power_mw, body_ua, gain_db, v_iref_n, v_iref_p, iref_n_headroom |
| model | command bench (`python3 -m clinicfold.model bench`): block runs of rf_pair, network runs of the whole amplifier, the model's fit and its own two-tone transient on the same netlist | iip3_error_db, sfdr_db, iip3_model_dbm, iip3_twotone_dbm, s21_model_db, nf_model_db |

The reference currents come from kit transistors in weak inversion on a supply that follows vdd, so a mirror pin that leaves the rails loses its current as it would on chip. Every testbench sets `rs = 0` on the kit's two well-diode models, whose series resistance is otherwise a few picoohms and breaks the operating point (doc/failures.md). The power-up testbench counts the body current as the drop across each well feed, divided by a copy of that feed, plus the collector current of every vertical bipolar.

## Documents

- doc/datasheet.md: the datasheet, with its plots and the Touchstone file doc/clinicfold_tt.s2p (written by `make datasheet` from the records in runs/).
- doc/design_review.rst: the review's cases with their fixes and coverage.
- doc/failures.md: design failures met so far, with cause and fix.
- doc/floorplan.md: placement, MIM units and bottom plates of lna_core.
- runs/: recorded runs (sign-off table, model fits, corners, mismatch, crossings, level sweeps, long two-tone runs, K to 20 GHz, the datasheet's sweeps, the M2 block run, device sweeps, the bipolar and junction checks).
