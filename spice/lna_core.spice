* Drawn core of the folded LNA: RF pair, both mirrors, body bias and every MIM capacitor
.include rf_pair.spice
.include mirror_n.spice
.include mirror_p.spice
.include body_bias.spice
.include gain_step.spice

.subckt lna_core rf_pad rf_out vdd vss iref_n iref_p gain_low src fold tank pw nw tapn tapp
* the DC block sits on the board beside the gate coil, so the pad is M1's gate
xpair rf_pad src fold gate2 tank pw nw vss rf_pair
xmirn iref_n rf_pad pw vss mirror_n
xmirp vdd iref_p feed gate2 nw vss mirror_p
xbias vdd src pw nw tapn tapp vss body_bias
xstep gain_low vdd vss fold tank gate2 iref_p feed nw gain_step

* OUTPUT TAP
* C1 and C2 reflect the 50 ohm load up to the output tank's own loss.
* C1's bottom plate is on rf_out, where the load swamps it.
xc1 tank rf_out sky130_fd_pr__cap_mim_m3_1 w=13 l=13
* Rs in series with C2 makes the output lossy far above the band: drawn M2
* couples its drain to the fold through about 80 fF, which without Rs takes
* |S22| past 1 from 5 to 8 GHz and keeps K under 1 up to 12 GHz. C2 is
* several hundred ohm at 2.44 GHz, so the 80 ohm of Rs costs under 0.1 dB.
xc2 rf_out snub sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xrs snub vss sky130_fd_pr__res_generic_po w=1 l=1.65

.ends lna_core
