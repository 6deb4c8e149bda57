clinicfold band S-parameters in the high-gain and the low-gain mode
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
altermod xlna.xwells.xdpw:diodeint rs = 0
altermod xlna.xwells.xdnw:diodeint rs = 0

* HIGH GAIN
op
sp lin 168 2.4g 2.4835g
let Rbase = 50
wrs2p high.s2p

* LOW GAIN
* The inverter's input goes to vss, so the pin goes to the bench supply at
* every corner without reading vdd, which control commands cannot.
alter vcontrol dc = 0
op
sp lin 168 2.4g 2.4835g
let Rbase = 50
wrs2p low.s2p
.endc
.end
