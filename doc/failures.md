# Design failures

Each entry gives what failed, its cause and the fix. Figures name the run that made them.

## Kit well diodes break the operating point

The p-well solved at 0.12 V where its divider and feed set 0.44 V, and the node's currents did not sum to zero (2 uA entered through Rbn and no device took it). Removing the p-well junction from wells.spice restored 0.444 V, and the solution moved with the solver (KLU 0.07 V, sparse 0.12 V).

- Cause: the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` and `..._pd2nw` take area in um2 for their junction data (0.38 fF/um2 gives 163 fF for the planned 352 um2 well, as measured at 1 GHz) but carry `rs = 900e-12`, which ngspice divides by that area. The series conductance of about 4e11 S leaves the well node with no significant digits.
- Fix: every testbench sets `rs = 0` on the two diode models with `altermod` before its first analysis. A few picoohms in series carry no physics, and the junction capacitance and current are unchanged. Found by hand runs of the operating point at tt, 0.6 V, 27 C.

## Bench reference sources lost compliance

The first bench sources (pfet_01v8_lvt and nfet_01v8_lvt, W = 50 um, L = 0.5 um) gave 19.8 uA in place of 30 uA into iref_n at 0.48 V, since drain-induced lowering at L = 0.5 um left them short of saturation with 0.12 V across.

- Fix: W = 400 um and L = 2 um, which hold 25 uA at 0.1 V across. The reference into iref_n is now 25.3 uA at tt.

## First cut short of the typical gain

The first cut (M1 302 um, I1 0.46 mA, p-well 0.45 V, coils from the budget) gave S21 of -1.8 dB at tt. Three changes brought it to 9.15 dB (`signoff sim signoff/clinicfold.toml sp --corner tt`):

- The n-well and M2's gate were not at RF ground. With 1.8 pF and 3.2 pF, the n-well swung 0.77 V and gate2 0.31 V for 2 V on the fold (AC runs by hand at tt, 1 V of source EMF), because M2's drain junction and Cgd couple the tank into both. Cbp and Cg2 are now 6 pF each.
- M1 ran at 2.1 uA/um with fT near 5.7 GHz. The p-well divider now opens at 0.57 V (clamped near 0.53 V), and M1 is 240 um with a 1:30 mirror, so it runs at 3.1 uA/um with fT near 7.6 GHz.
- The coils and the MIM tap were tuned together on the schematic at tt for S21 at 2.44 GHz with S11 below -9.5 dB over the band.

The first cut lands away from the budget point: I1 is 0.76 mA and I2 0.63 mA against 0.70 mA and 0.55 mA, the supply power is 0.86 mW against 0.78 mW (the limit is 1.2 mW), and S21 is 9.15 dB against the budget's 10.5 dB. The Q of 8 of the fold and output coils costs most of the gain. With ideal coils the same circuit gives 13.4 dB, so the margin on the 9 dB row is only 0.15 dB.

## Reference pins leave the rails at slow corners

At ss_cold, iref_n sits 0.047 V below vdd and iref_p 0.012 V above vss (`signoff run signoff/clinicfold.toml`, values in build/signoff/clinicfold/spec/values.csv). The kit devices at slow and cold need more gate drive than the rail leaves (runs/device_sweep.md: pfet_01v8 gives 0.042 uA/um at ss_cold with 0.45 V on the n-well against 0.52 uA/um at tt). Open, and listed in signoff/pending. No attempt at a fix is recorded yet.

## IM3 steps up between -42 and -40 dBm per tone

The level sweep at tt (`make linearity`, runs/linearity.md) follows a 3:1 slope with IIP3 near -8.4 dBm up to -42 dBm per tone, then IM3 rises 22 dB over the next 2 dB and settles on a second 3:1 line with IIP3 near -16.5 dBm. The step does not move with tighter tolerances (maximum step 1 ps and reltol 1e-5 give -7.6 dBm at -45 dBm and -16.3 dBm at -40 dBm).

- Cause, not yet proven: the step follows the n-well's forward bias. With the n-well tap moved from 0.063 V to 0.078 V the step moved to between -40 and -35 dBm, and at 0.13 V the sweep stayed on one line (IIP3 near -8.8 dBm) up to -35 dBm (`signoff sim signoff/clinicfold.toml twotone --corner tt --at pin=...` on each variant). M2 then runs with about 0.53 V of forward bias on its source junction, past the range in which the kit qualifies its model, and the fold swing moves it further.
- Not fixed. Both variants cost a met row elsewhere: at 0.078 V IIP3 at ss_cold fell to -18.005 dBm, and at 0.13 V the reference pin iref_p fell below 0.1 V at tt. The n-well stays at 0.065 V, and the item is listed in signoff/pending.

## First drawn core failed four layout rules

The first passes of `make layout` failed Magic's full rules or the kit's KLayout deck (`signoff run` with `--only drc,lvs` on a copy of signoff/lna_core.toml that names build/layout/lna_core.gds) in four places:

- Via 1 on the 0.23 um source and drain strips of the generators (via.5a). A cut must be overhung on two opposite sides, and the strip is narrower than the 0.26 um via tile. Fix: metal 1 is widened to 0.32 um under each via.
- Cfold stood 0.96 um from Cdec's capm, and capm.11 asks 1.34 um to unrelated metal 3. Fix: Cfold moved up by 0.6 um.
- A via 4 on a Cbp top plate overlapped the contact inside the MIM cell, which Magic refuses between cells. Fix: the via lands on a metal 4 tab above the top unit.
- The shared vss plate of Cg2 and Cbp started 0.08 um inside the units' own plates and left a notch that the KLayout deck read as 0.5 um between bottom plates (capm.2b, 1.2 um). Fix: the shared plate covers the units' edges.
