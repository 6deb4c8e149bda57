clinicfold two-tone intercept at 2.42 and 2.46 GHz
.include ../spice/lna.spice
.include refs.spice

* -45 dBm available from 50 ohm in each tone
.param pin=-45
.param amplitude={sqrt(8*50*1e-3*pow(10, pin/10))}

* SETTLING
* 100 ns from the operating point, then a 50 ns window that holds a whole number
* of cycles of both tones and of both IM3 products. At tt the IIP3 of a window
* that starts at 20 ns lies 0.7 dB from that of a 4 us run, and from 100 ns on
* within 0.15 dB. A long run sets settle to five of the slowest bias time
* constants (4 us).
* The IM3 at the output is well under a microvolt, so the Newton tolerances are
* tightened with it. At the default reltol and vntol the n-well drifts in
* proportion to the step, and the IIP3 moves by up to 0.2 dB with the step.
* With these, 3 ps steps read within 0.1 dB of 0.5 ps steps at every corner.
* The step is held at 1 ps, the grid that linearize interpolates onto. 3 ps
* steps left an IM3 floor near -143 dBm, and 2 ps steps an error near -147 dBm
* that took IIP3 0.9 dB low at -55 dBm per tone (tt).
.options reltol=1e-6 vntol=1e-10
.param settle=100n
.param step=1p
.tran 1p {settle+50n} 0 {step}

vdd vdd 0 {vdd}
vbench supply 0 {vdd}
xrefs supply iref_n iref_p bench_refs
* gain_low=1 selects the low-gain mode
.param gain_low=0
vcontrol control 0 {(1-gain_low)*vdd}
xcontrol supply control gain_low bench_inverter
xlna rf_in rf_out vdd 0 iref_n iref_p gain_low lna

vtone1 emf1 0 dc 0 sin(0 {amplitude} 2.42g)
vtone2 emf emf1 dc 0 sin(0 {amplitude} 2.46g)
rsource emf rf_in 50
rload rf_out 0 50

.control
altermod xlna.xwells.xdpw:diodeint rs = 0
altermod xlna.xwells.xdnw:diodeint rs = 0

* every other vector would be kept too, which takes 12 GB in a 4 us run
save v(rf_out)
run
linearize v(rf_out)
write twotone.raw v(rf_out)
.endc
.end
