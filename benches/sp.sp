clinicfold S-parameters from 0.1 to 10 GHz and across the band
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

vin rf_in 0 dc 0 ac 1 portnum 1 z0 50
vout rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
* The kit's well diodes carry rs in m2 against an area in um2, which leaves
* picoohms in series and breaks the operating point; the junction needs none.
altermod xlna.xwells.xdpw:diodeint rs = 0
altermod xlna.xwells.xdnw:diodeint rs = 0

op
print v(iref_n) v(iref_p)
sp dec 100 0.1g 10g
let Rbase = 50
wrs2p wide.s2p

* the band edges and 2.44 GHz fall on this 0.5 MHz grid
sp lin 168 2.4g 2.4835g
let Rbase = 50
wrs2p band.s2p
.endc
.end
