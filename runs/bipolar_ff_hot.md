# Vertical bipolars at ff_hot

Run by hand with `ngspice -b runs/bipolar_ff_hot.sp` (PDK_ROOT=/opt/pdk, a .spiceinit with `set ngbehavior=hsa`), once, outside CI.

The well voltages are those of the powerup testbench at ff_hot (`signoff run signoff/clinicfold.toml`): n-well 0.11 V, p-well 0.477 V, fold about 0.62 V. M2's source area (101 um2) is matched by nine pnp_05v5_W3p40L3p40 and M1's (35 um2) by 35 npn_05v5_W1p00L1p00.

| device | emitter (uA) | base (uA) | collector (uA) |
|---|---|---|---|
| PNP, p+ source, n-well, substrate | 0.52 | 0.036 | 0.48 |
| NPN, n+ source, p-well, deep n-well | 0.18 | 0.005 | 0.17 |

The collector currents add about 0.7 uA to the 1.54 uA that body_ua reports at ff_hot, far from the 20 uA row. The PNP's emitter conductance (about 20 uS) beside M2's 13 mS costs no measurable gain.
