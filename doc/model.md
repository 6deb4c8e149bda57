# Distortion model

clinicfold/model.py predicts S21, NF and IIP3 at each corner from the same netlist that the testbenches simulate. It is the method of nonlinear currents on a linear network that ngspice solves. It covers the high-gain mode, with the gain step's devices off in the extracted netlist but not in its block sweeps. The figures quoted below are of the core at 6f0f9c7, before the gain step, and runs/model.md holds the fits of the drawn core with it.

- The operating point and the network functions come from AC runs of the whole amplifier (the extracted core, coils, pad and well junctions, devices linearised). They run from the source to the control voltages of M1 (vgs, vbs, vds) and M2 (vsg, vsb, vsd) at both tones, and from a unit current at each terminal of M1 and M2 to those voltages and to rf_out at the tone spacing (40 MHz), near twice the carrier and at both IM3 frequencies.
- The devices' nonlinearity comes from block runs of rf_pair, which stays listed as a schematic cell. Each device is held at the amplifier's operating point and three of its terminal voltages step over a 7 x 7 x 7 grid of 10 mV (M2 is driven from its source). Fifth-order fits give the second and third derivatives of the drain current, the terminal charges, and each junction's current and charge.
- rf_pair is swept with each multi-finger device written as single fingers (m = nf), because the kit scales each instance's corner shift of the threshold with its own width, and Magic extracts one device a finger. Swept as one wide device, M2 carried 9% more current than its fingers at ss_hot.
- The second-order currents produce second-order control voltages at the tone spacing and near twice the carrier through the source, p-well, n-well and fold impedances. Those voltages mix with the first-order ones, and together with the cubic terms they give the third-order currents at 2f1 - f2 and 2f2 - f1, which the network carries to rf_out. IIP3 is read from the larger IM3 product, as the two-tone testbench reads it.
- NF counts the channel noise of M1 and M2 (from .noise of the block) and the loss resistors of the coils and the board capacitor, through the same network functions. The other resistors and devices of the core are left out, so it reads 0.2 to 0.3 dB below the noise testbench.
- S21 is the gain of the linearised network, so it equals the sp testbench's.

The channels alone do not predict IIP3. With only the two drain currents the model reads -5.6 dBm at tt against -5.0 dBm, and on the core before re-centring the gap was 2.3 dB. M2's gate and drain charges and its forward-biased source junction carry IM3 currents of the same size as the channels, and they partly cancel (doc/failures.md).

## Agreement

The two-tone column is the twotone testbench of `make corners` (runs/corners.md), the model columns are `make model` (runs/model.md), and SFDR is 2/3 (IIP3 - (-174 dBm + NF + 63 dB)) from the model's IIP3 and NF. In CI the model bench runs its own two-tone transient on the same netlist and prints iip3_error_db, which the row model_iip3 holds to 2 dB at every corner.

| corner | IIP3, two-tone (dBm) | IIP3, model (dBm) | error (dB) | NF, .noise (dB) | NF, model (dB) | SFDR in 2 MHz (dB) |
|---|---|---|---|---|---|---|
| tt | -5.05 | -5.00 | 0.05 | 3.48 | 3.20 | 68.5 |
| ss_cold | -15.87 | -15.89 | 0.02 | 3.91 | 3.65 | 61.0 |
| ss_hot | -9.64 | -9.69 | 0.06 | 4.39 | 4.15 | 64.8 |
| ff_cold | -9.19 | -9.24 | 0.05 | 3.08 | 2.76 | 66.0 |
| ff_hot | -9.66 | -9.60 | 0.05 | 3.72 | 3.43 | 65.3 |

The vertical PNP from fold into the n-well is not in the model. On the core before re-centring it took 0.47 dB at ff_hot (doc/failures.md). On the re-centred core the error there is 0.05 dB, and the PNP's share was not measured again. The SFDR stretch of 62 dB is missed at ss_cold, where IIP3 falls to -17 dBm with the fold starved. signoff's table marks the two model rows "on the schematic", because the bench's cells include rf_pair as a schematic cell. Its network runs and its two-tone run use the extracted core.

## Tests and use

The tests in tests/test_model.py hold the method to the closed-form intercept of a degenerated stage (inductive and capacitive source impedance), and show that doubling g3 or g2^2 misses it by more than 0.5 dB.

`make model` fits the model at every corner without its two-tone run and writes runs/model.md. `make predict PIN=-40 BW=2e6` then prints gain, noise floor, IIP3, output IM3 and SFDR at that input level per tone and bandwidth, at tt or at `CORNER=ss_cold` and the other corners. It refuses a level above the one where that corner's two-tone sweep (runs/linearity_CORNER.md, `make linearity`) leaves its 3:1 line through -45 dBm by 1 dB, because the cubic model no longer describes the amplifier there.
