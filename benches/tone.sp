clinicfold single-tone gain at 2.44 GHz
.include ../spice/lna.spice
.include refs.spice

* -40 dBm available from 50 ohm
.param pin=-40
.param amplitude={sqrt(8*50*1e-3*pow(10, pin/10))}

* SETTLING
* As in the two-tone testbench: 100 ns from the operating point, then a 50 ns
* window that holds 122 whole cycles of the tone, with its tolerances and its
* 1 ps step.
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

vtone emf 0 dc 0 sin(0 {amplitude} 2.44g)
rsource emf rf_in 50
rload rf_out 0 50

.control
altermod xlna.xwells.xdpw:diodeint rs = 0
altermod xlna.xwells.xdnw:diodeint rs = 0

save v(rf_out)
run
linearize v(rf_out)
write tone.raw v(rf_out)
.endc
.end
