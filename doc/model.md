# Distortion model

clinicfold/model.py predicts S21, NF and IIP3 at each corner and in each gain mode from the same netlist that the testbenches simulate. It is the method of nonlinear currents on a linear network that ngspice solves. Each mode has its own operating point, network and block sweeps, with the same four devices swept in both: M1, M2 and the steering pair, Mt to the tank and Md to vss. In the high-gain mode the pair is off, and in the low-gain mode M2 is, and each device that is off still carries its charges and junctions. runs/model.md holds the high-gain fits and runs/model_low_gain.md the low-gain ones.

- The operating point and the network functions come from AC runs of the whole amplifier (the extracted core, coils, pad and well junctions, devices linearised). They run from the source to the control voltages of M1 (vgs, vbs, vds), M2, Mt and Md (vsg, vsb, vsd) at both tones, and from a unit current at each terminal of those devices to the same voltages and to rf_out at the tone spacing (40 MHz), near twice the carrier and at both IM3 frequencies.
- The devices' nonlinearity comes from block runs of rf_pair and of the steering pair, taken by name from the gain_step cell. Both cells stay listed as schematic cells. The pair's gate net is brought out of the extracted core as xstep_steer, and in the block runs each pair device has its drain on a net of its own, so that a sweep or a noise lead of one does not see the other or M2. Each device is held at the amplifier's operating point and three of its terminal voltages step over a 7 x 7 x 7 grid of 10 mV (M2 is driven from its source). Fifth-order fits give the second and third derivatives of the drain current, the terminal charges, and each junction's current and charge.
- Both cells are swept with each multi-finger device written as single fingers (m = nf), because the kit scales each instance's corner shift of the threshold with its own width, and Magic extracts one device a finger. Swept as one wide device, M2 carried 9% more current than its fingers at ss_hot.
- The second-order currents produce second-order control voltages at the tone spacing and near twice the carrier through the source, p-well, n-well and fold impedances. Those voltages mix with the first-order ones, and together with the cubic terms they give the third-order currents at 2f1 - f2 and 2f2 - f1, which the network carries to rf_out. IIP3 is read from the larger IM3 product, as the two-tone testbench reads it.
- NF counts the channel noise of M1, M2, Mt and Md (from .noise of the blocks) and the loss resistors of the coils and the board capacitor, through the same network functions. The other resistors and devices of the core are left out, so it reads 0.2 to 0.3 dB below the noise testbench in the high-gain mode and 0.1 to 0.3 dB below it in the low-gain mode.
- S21 is the gain of the linearised network, so it equals the sp testbench's.

The channels alone do not predict IIP3. With only the drain currents the model reads -6.13 dBm at tt against -1.56 dBm from the twotone testbench (runs/model.md, iip3_channels_dbm), and on the core before re-centring the gap was 2.3 dB. M2's gate and drain charges and its forward-biased source junction carry IM3 currents of the same size as the channels, and they partly cancel (doc/failures.md).

## Agreement

The two-tone column is the twotone testbench of `make corners` (runs/corners.md), the model columns are `make model` (runs/model.md), and SFDR is 2/3 (IIP3 - (-174 dBm + NF + 63 dB)) from the model's IIP3 and NF. In CI the model bench runs its own two-tone transient on the same netlist and prints iip3_error_db, which the row model_iip3 holds to 2 dB at every corner.

| corner | IIP3, two-tone (dBm) | IIP3, model (dBm) | error (dB) | NF, .noise (dB) | NF, model (dB) | SFDR in 2 MHz (dB) |
|---|---|---|---|---|---|---|
| tt | -1.56 | -1.68 | 0.12 | 3.45 | 3.17 | 70.8 |
| ss_cold | -15.59 | -15.60 | 0.01 | 4.13 | 3.89 | 61.0 |
| ss_hot | -8.46 | -8.54 | 0.09 | 4.28 | 4.04 | 65.6 |
| ff_cold | -9.61 | -9.65 | 0.04 | 3.18 | 2.88 | 65.6 |
| ff_hot | -6.66 | -6.08 | 0.58 | 3.48 | 3.18 | 67.8 |

The vertical PNP from fold into the n-well is not in the model. On the core before re-centring it took 0.47 dB at ff_hot (doc/failures.md). On the drawn core the error there is 0.58 dB, the largest of the five corners, and the PNP's share was not measured again. The SFDR stretch of 62 dB is missed at ss_cold, where IIP3 falls to -15.6 dBm with the fold starved. signoff's table marks the two model rows "on the schematic", because the bench's cells include rf_pair and gain_step as schematic cells. Its network runs and its two-tone run use the extracted core.

### Low-gain mode

`make model_low_gain_check` runs the model bench with gain_low=1 at tt and ss_cold, so the model's two-tone transient runs the twotone testbench's deck in the low-gain mode on the same netlist (runs/model_low_gain_check.md). CI holds the model to the two-tone run in the high-gain mode alone.

| corner | IIP3, two-tone (dBm) | IIP3, model (dBm) | model less two-tone (dB) | S21, model (dB) | NF, .noise (dB) | NF, model (dB) |
|---|---|---|---|---|---|---|
| tt | -13.11 | -12.90 | +0.21 | -4.82 | 7.84 | 7.68 |
| ss_cold | -13.02 | -13.06 | -0.04 | -5.64 | 7.29 | 7.05 |

The low-gain intercept lies 11.5 dB below the high-gain one at tt. The pair takes the fold with 4.3 mS of gm and gmb at tt against M2's 12.2 mS in the high-gain mode (runs/model_low_gain.md, runs/model.md), so the fold swings further and M1's drain, the pair and the off M2's charges on the fold all distort more. At ss_cold, where the high-gain fold is starved, the low-gain mode reads 2.6 dB higher than the high-gain one.

At tt the model reads 0.21 dB high. It is no bench floor, since the low-gain level sweep holds the two-tone IIP3 within 0.05 dB from -55 to -45 dBm per tone (runs/linearity_tt_low_gain.md). The vertical PNPs on fold are not the cause either: in a copy with them deleted from spice/wells.spice, at the earlier fixed reference currents, the model and the two-tone run both moved by about 1.3 dB and the gap stayed 0.19 dB (runs/model_low_gain_pnp.md). The elements that the model still treats as linear are the devices off the RF path, chiefly the first inverter's 16 um pull-down that holds the pair's gate and M2's gate pull-up. Their share was not measured.

## Large signal

At the levels of a link budget the cubic terms no longer describe the amplifier. At -30 dBm per tone at tt the folded two-tone envelope already swings as far as I2, so M2 cuts off on its peaks, and the two-tone IM3 lies 2 dB below its cubic line. clinicfold/levels.py therefore solves the same network by harmonic balance. Each swept device is tabled over a wide grid of its three terminal voltages (up to 0.4 V on the gate and bulk and 0.6 V on the drain, in 20 mV steps, a quintic spline between points), for its current, terminal charges and junction currents, and its junction charges come from the capacitance integrated along each junction's forward voltage. Only the part of each quantity beyond its tangent at the operating point is injected, because the network already holds the linear part. The network's functions are read at every bin of a 20 MHz grid within 180 MHz of DC and of each of the first three harmonics of 2.44 GHz, so the wells, M2's gate and the pair's gate move with the rectified currents as far as their impedances let them. Both tones drive the balance at each level from -60 to -10 dBm, and the iteration (Anderson mixing) starts from the level below. The 2048 samples of a 50 ns period reach 20 GHz.

The model's output IM3 against the extracted two-tone sweep at -30 dBm per tone (`make model`, then `make linearity`, runs/linearity_CORNER.md and its _low_gain twin):

| corner | high gain, sweep (dBm) | high gain, model (dB from sweep) | low gain, sweep (dBm) | low gain, model (dB from sweep) |
|---|---|---|---|---|
| tt | -71.58 | +0.21 | -69.16 | -0.49 |
| ss_cold | -53.70 | +0.09 | -71.14 | -0.02 |
| ss_hot | -64.24 | +0.04 | -73.33 | -0.38 |
| ff_cold | -65.48 | +0.01 | -66.45 | +0.06 |
| ff_hot | -64.75 | -0.11 | -67.39 | +0.66 |

Below -30 dBm the solution sits 0.3 dB under the sweep at tt in the high-gain mode, where the small-signal model of the same fits reads IM3 0.07 dB over it, so the spline's third derivative between grid points carries about 0.3 dB. At ff_hot in the low-gain mode it sits 0.9 dB over the sweep, as the small-signal model does there (IIP3 -13.26 against -12.83 dBm, runs/model_low_gain.md). At -20 dBm and above a device leaves its table for part of the period (runs/model_im3.md tables the share), and the balance finds no solution at -10 dBm at tt and ff_cold. The model leaves the sweep by 2 dB between -23.3 and -11.3 dBm per tone depending on corner and mode, and the single-tone gain moves by 1 dB between -22.2 and -10.1 dBm (runs/tone_CORNER.md).

## Tests and use

The tests in tests/test_model.py hold the method to the closed-form intercept of a degenerated stage (inductive and capacitive source impedance), and show that doubling g3 or g2^2 misses it by more than 0.5 dB. They also hold the steering pair's netlist to the drawn gain_step cell, and refuse a cell whose pair is wired otherwise.

`make model` fits the model at every corner in both modes without its two-tone run, with the large-signal solution from -60 to -10 dBm per tone, and writes runs/model.md, runs/model_im3.md and their _low_gain twins. `make predict PIN=-30 BW=2e6` then prints gain, noise floor, IIP3, the output IM3 at that level per tone and SFDR in that bandwidth, at tt or at `CORNER=ss_cold` and the other corners, in the high-gain mode or with `GAIN=low`. Any other GAIN is refused. Gain, NF and IIP3 are the small-signal model's, the output IM3 is the large-signal solution's, interpolated in dB between its 5 dB levels, and SFDR follows from IIP3 and NF. A level is refused above the lower of two levels of that corner and mode, each named with its record when it is refused: where the large-signal IM3 leaves the two-tone sweep by 2 dB, the model row's bar (runs/linearity_CORNER.md), and where the single-tone gain first moves by 1 dB either way (runs/tone_CORNER.md). tests/test_levels.py holds the balance to a cubic's closed-form products and to the method of nonlinear currents with feedback, and shows a clipped current falling below its cubic.
