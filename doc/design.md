# Design files and testbenches

| file | contents |
|---|---|
| spice/rf_pair.spice | M1 (54 fingers of 3.7 um), M2 (696 fingers of 1 um), the fold capacitor |
| spice/mirror_n.spice | NMOS reference, the shorted dummies of M1's rows, gate feed Rgn, decoupling |
| spice/mirror_p.spice | PMOS reference (13 repeated units), gate feed Rgp, bypass Cg2 |
| spice/gain_step.spice | the two control inverters, M2's gate pull-up (supplied from the second), the pass in M2's gate feed, the steering pair Mt and Md, and Cst |
| spice/body_bias.spice | both well dividers and feeds as drawn segments, Cbn with Rdamp, Cbp |
| spice/lna_core.spice | the five blocks, the output divider C1 and C2, and Rs (the drawn cell) |
| spice/coil.spice | lumped coils with their Q at 2.44 GHz (gate coil 30, the others 8), and the board DC block |
| spice/wells.spice | the kit's well junction diodes with the drawn areas, and the vertical bipolars of the forward-biased sources |
| spice/lna.spice | lna_core, wells, board parts, coils, pad and route loads |
| layout/lna_core.tcl | the Magic script that draws lna_core from the kit's device generators |

## Testbenches

| testbench | what it runs | figures |
|---|---|---|
| sp | .sp from 0.1 to 10 GHz and on a 0.5 MHz grid across the band | s21_db, s11_db, k_min, delta_max |
| noise | .noise at 2.44 GHz, source resistor held at 290 K, noiseless load | nf_db |
| twotone | 2.42 and 2.46 GHz at -45 dBm each, 100 ns settling and a 50 ns coherent window, steps of at most 1 ps with reltol 1e-6 and vntol 1e-10 | iip3_dbm, im3_dbc |
| tone | one tone at 2.44 GHz (`pin=-40` dBm), with the two-tone testbench's settling, window, steps and tolerances, for the level sweep of `make linearity`, which no row runs | gain_db, out_dbm |
| powerup | vdd and references ramp in 1 us, a -45 dBm tone at 2.44 GHz from 5 us | power_mw, body_ua, gain_db, v_iref_n, v_iref_p, iref_n_headroom, i1_ma, i2_ma, i2_over_i1 |
| blocker | a -60 dBm wanted tone at 2.44 GHz beside a CW blocker at 2.40 GHz (`blocker=-25` dBm), 550 ns settling and a 50 ns coherent window, then the same transient with the blocker at zero, 2 ps steps with the two-tone tolerances | gain_change_db, wanted_gain_db, blocker_out_dbm |
| step | the band sweep of sp in the high-gain mode, then again with the control source moved to the low-gain mode, in one deck | step_db, s21_high_db, s21_low_db |
| mode_change | a -45 dBm tone at 2.44 GHz from the starting mode's operating point (`gain_low`), the control inverter's input stepped at 30 ns with a 100 ps edge, 1.5 us after it, default tolerances and steps of at most 10 ps | settle_ns, gain_before_db, gain_after_db |
| mode_power | two copies of the amplifier, one in each mode, through the power-up testbench's ramp and idle window without a tone | power_high_mw, power_low_mw, power_ratio |
| model | block runs of rf_pair, network runs of the whole amplifier, the model's fit and its own two-tone transient on the same netlist; with `levels=1` also wide device tables and the large-signal solution from -60 to -10 dBm per tone (`make model`) | iip3_error_db, sfdr_db, iip3_model_dbm, iip3_twotone_dbm, s21_model_db, nf_model_db |

Every testbench drives gain_low from a 0.6 V inverter of kit transistors on the bench supply, from `.param gain_low=0`, so the rows of the specification run in the high-gain mode and the low-gain rows set `at = {gain_low = 1}`. The reference currents come from kit transistors in weak inversion on a supply that follows vdd, so a mirror pin that leaves the rails loses its current as it would on chip. Every testbench sets `rs = 0` on the kit's two well-diode models, whose series resistance is otherwise a few picoohms and breaks the operating point. The power-up testbench reads I1 and I2 from the DC drops across the series resistors of Ls and Lo, and counts the body current as the drop across each well feed, divided by a copy of that feed, plus the collector current of every vertical bipolar.

## Packages

The Python packages (numpy, scipy, scikit-rf, spicelib, matplotlib, pytest) are installed by `make` from requirements.txt. scikit-rf reads the Touchstone files and spicelib the ngspice raw files, each after the package's own checks of the truncated and garbled files that those readers accept (clinicfold/sparams.py, clinicfold/rawfile.py). spicelib is licensed under the GPL 3.0 and serves only these measurement scripts, never the delivered netlists or layout. ngspice 45, Magic, netgen, the sky130A kit under $PDK_ROOT and `signoff` must be on the machine.

## Figures beyond the README

- A lower power is stopped by S21 at typical, which keeps 0.07 dB over its 9 dB at 0.57 V and 0 C (runs/corners.md) and loses about 0.66 dB for each 10% of current (studies/recentre.md, on the core before the gain step).
- Over the 20 fixed-seed mismatch samples at tt, S21 runs from 9.25 to 10.35 dB (sigma 0.32 dB, `make mismatch`, runs/mismatch.md). The second control inverter changed which mismatch draws fall on which device; over 60 samples with the earlier fixed reference currents, the core before it gives sigma 0.28 dB and this one 0.31 dB (runs/mismatch_60.md).
- I2 falls to 0.30 mA against 0.35 mA in I1 at ss_cold, because the PMOS mirror's pin sits 19 mV above vss, where the bench sink runs in triode (runs/corners.md).
- The kit's MOS cards give the forward-biased gate edges no current. On the core before the gain step, those edges as kit diodes (an upper bound) raised the body current at ff_hot from 9.90 to 12.59 uA (`make gate_edges`, runs/gate_edges.md, not rerun).
- Beside a CW blocker at 2.40 GHz a -60 dBm wanted tone at 2.44 GHz keeps its gain within 1 dB in the high-gain mode up to -14.6 dBm at tt and -23.8 dBm at ss_cold, where the starved fold expands it, and in the low-gain mode up to -23.7 and -21.5 dBm, where M1's rising mean current expands it (`make blocker`, runs/blocker_tt.md, runs/blocker_ss_cold.md, runs/blocker_tt_low_gain.md and runs/blocker_ss_cold_low_gain.md, linear between the 5 dB steps). In the low-gain mode at tt the expansion peaks at +4.77 dB beside -15 dBm and the compression that follows brings it to -0.23 dB at -5 dBm.
- Off, the steering pair adds about 60 fF to the fold and 20 fF to the tank. With the coils searched again over both modes and fixed reference currents, the high-gain S21 kept 0.40 dB at tt and 0.38 dB at ss_cold, against 0.56 and 0.60 dB before the gain step.
- `make predict` answers up to the lower of the level where the large-signal model's IM3 leaves the two-tone sweep by 2 dB and the level where the single-tone gain moves by 1 dB, and refuses a higher one. In the high-gain mode that is -22.8 dBm per tone at tt, -19.7 at ss_cold, -21.8 at ss_hot, -23.2 at ff_cold and -23.7 at ff_hot, and in the low-gain mode -20.2, -19.1, -21.5, -21.2 and -18.9 dBm (runs/linearity_CORNER.md, runs/tone_CORNER.md and their _low_gain twins).
- A single tone at 2.44 GHz keeps the high-gain gain within 0.36 dB of its value at -40 dBm up to -15 dBm at tt, and the gain first departs from it by 1 dB at -13.3 dBm as it compresses. At ss_cold the high-gain mode expands instead, by 1 dB at -19.7 dBm. The low-gain mode expands by 1 dB at -21.5 (ss_hot) to -18.5 dBm (ff_hot), because M1's mean current rises with its swing (`make linearity`, runs/tone_CORNER.md and their _low_gain twins, linear between the 5 dB steps). A level takes about 68 CPU-seconds, so both modes at the five corners take about 80 CPU-minutes.
- Not rerun with the gain step drawn, and so of the core at 6f0f9c7 with fixed reference currents: `make longtone`, `make blocker_settle`, `make gate_edges`, studies/wideband_k.md and runs/pex_compare.md.

## Records

scripts/ holds what `make` calls. `make sim` fails when a testbench cannot run, a figure is missing or a row misses at tt. The one-off design studies sit in studies/, each beside the record that it wrote, and each record names the command that made it.

| command | what it records |
|---|---|
| `make pex_compare` | every testbench at five corners and S21 over the mismatch samples on the merged and the flat netlist (runs/pex_compare.md) |
| `make blocker`, `make blocker_settle` | the blocker testbench from -35 to -5 dBm at tt and ss_cold in both modes (runs/blocker_tt.md, runs/blocker_ss_cold.md and their _low_gain twins), and its settling against 100 ns and 1 us (runs/blocker_settle.md) |
| `make mode_transient` | the gain across each change of mode at tt and ss_cold, every 10 ns (runs/mode_transient.md) |
| `make model_low_gain_check` | the model against its own two-tone run of the low-gain mode at tt and ss_cold (runs/model_low_gain_check.md) |
| `make crossings` | every testbench at the seven crossings, with the fold currents (runs/crossings.md) |
| `make linearity` | two-tone from -60 to -10 dBm per tone and one tone from -40 to -10 dBm at five corners in both modes (runs/linearity_CORNER.md, runs/tone_CORNER.md and their _low_gain twins); `LINEARITY_MODES=low` runs one mode, `LINEARITY_CORNERS="tt ss_cold"` some corners and `LINEARITY_SWEEPS=tone` the single tone alone |
| `make longtone` | two-tone with 4 us of settling against 100 ns at tt and ss_cold (runs/twotone_long.md), about 19 min |
| studies/recentre.py, studies/recentre_coils.py | the re-centring attempts, on edited copies of signoff's decks (studies/recentre.md) |
| studies/switch_sweep.py | the gain step's devices alone at the corners, R_on and C_off (studies/switch_sweep.md) |
| studies/gain_step_explore.py, studies/gain_step_budget.py | the gain step's candidates and attempts on edited copies of signoff's decks (studies/gain_step_budget.md, runs/gain_step_attempts.md) |
| `make gate_edges` | the power-up testbench with the forward-biased gate edges as kit diodes (runs/gate_edges.md) |
| `make sparams` | S-parameters to 20 GHz and the well voltages at five corners (runs/operating_point.md), and both modes at tt and ss_cold (runs/sparams_*.s2p) |
| `make noise_sweep` | NF across the band at tt and ss_hot (runs/noise_sweep.md) |
| `make power_sweep`, `make power_model` | S21, NF, power and the model's IIP3 over the reference current at tt (runs/power_sweep.md, runs/power_sweep_model.md) |
| `make junction_check` | the source junctions against the kit's diodes (runs/junction_check.md) |
| `make layout_png` | doc/lna_core_layout.png |
