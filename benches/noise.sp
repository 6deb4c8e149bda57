clinicfold noise figure at 2.44 GHz
.include ../spice/lna.spice
.include refs.spice

vdd vdd 0 {vdd}
vbench supply 0 {vdd}
xrefs supply iref_n iref_p bench_refs
* gain_low=1 selects the low-gain mode
.param gain_low=0
vcontrol control 0 {(1-gain_low)*vdd}
xcontrol supply control gain_low bench_inverter
xlna rf_in rf_out vdd 0 iref_n iref_p gain_low lna

* NF is defined for a 290 K source, so the source resistor keeps that temperature
* at every corner, and the load adds no noise of its own
vin emf 0 dc 0 ac 1
rsource emf rf_in 50 temp=16.85
rload rf_out 0 50 noisy=0

.control
* the kit's well diodes carry rs in m2 against an area in um2, see sp.sp
altermod xlna.xwells.xdpw:diodeint rs = 0
altermod xlna.xwells.xdnw:diodeint rs = 0

* KLU breaks .noise, so the default sparse solver stays selected
noise v(rf_out) vin lin 1 2.44g 2.44g
setplot noise1
write noise.raw frequency inoise_spectrum onoise_spectrum
.endc
.end
