clinicfold gain of one tone across a change of the gain mode
.include ../spice/lna.spice
.include refs.spice

* SOURCES
.param pin=-45
.param amplitude={sqrt(8*50*1e-3*pow(10,pin/10))}

* MODE CHANGE
* gain_low sets the mode that the run starts in, from its own operating point,
* and the inverter's input steps to the other mode at edge. The first 25 ns
* window before the edge gives the starting gain, and the 2.44 GHz tone needs
* a few ns to ring up before it, so the edge sits at 30 ns. The post's --edge
* must follow edge.
.param gain_low=0
.param edge=30n

* TOLERANCES
* CI runs the default tolerances with steps of at most 10 ps. The check against
* reltol=1e-6 and 1 ps steps is runs/mode_change_check.md. The output grid stays
* at 10 ps for both.
.param reltol=1e-3
.param step=10p
.options reltol={reltol}
.tran 10p {edge+1.5u} 0 {step}

vdd vdd 0 {vdd}
vbench supply 0 {vdd}
xrefs supply iref_n iref_p bench_refs
vcontrol control 0 pulse({(1-gain_low)*vdd} {gain_low*vdd} {edge} 100p 100p 1 2)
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
write mode_change.raw v(rf_out)
.endc
.end
