clinicfold power-up, idle power, body current and gain of one tone
.include ../spice/lna.spice
.include refs.spice

* TIMING
* The slowest bias network is the n-well feed (Rbp and the divider against Cbp,
* about 0.8 us), so the tone starts five of those after the 1 us ramp. Control
* commands read no .param, so the idle window (4.8 to 5 us), the stop time and
* the post's tone window (5.01 to 5.035 us, 61 cycles) are written out and must
* follow tone_start.
.param ramp=1u
.param tone_start=5u
.param pin=-45
.param amplitude={sqrt(8*50*1e-3*pow(10, pin/10))}

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vbench supply 0 pwl(0 0 {ramp} {vdd})
xrefs supply iref_n_bench iref_p bench_refs
vsense_n iref_n_bench iref_n 0
* gain_low=1 selects the low-gain mode
.param gain_low=0
vcontrol control 0 {(1-gain_low)*vdd}
xcontrol supply control gain_low bench_inverter
xlna rf_in rf_out vdd 0 iref_n iref_p gain_low lna

vtone emf 0 dc 0 sin(0 {amplitude} 2.44g {tone_start})
rsource emf rf_in 50
rload rf_out 0 50

* Copies of the well feeds Rbn (two 5 um segments) and Rbp (four 12.5 um
* segments), biased alone, give their values at the corner for the body current.
* They must follow spice/body_bias.spice.
vfeedn feedn_top 0 0.1
xfeedn1 feedn_top feedn_mid 0 sky130_fd_pr__res_high_po w=0.35 l=5
xfeedn2 feedn_mid 0 0 sky130_fd_pr__res_high_po w=0.35 l=5
vfeedp feedp_top 0 0.1
xfeedp1 feedp_top feedp_1 0 sky130_fd_pr__res_high_po w=0.35 l=12.5
xfeedp2 feedp_1 feedp_2 0 sky130_fd_pr__res_high_po w=0.35 l=12.5
xfeedp3 feedp_2 feedp_3 0 sky130_fd_pr__res_high_po w=0.35 l=12.5
xfeedp4 feedp_3 0 0 sky130_fd_pr__res_high_po w=0.35 l=12.5

* Breakpoints every 5 ps from the tone on, so the tone window gets fine
* steps while the ramp runs on coarse ones.
vtick tick 0 pwl(0 0 5p 1m 10p 0) td={tone_start} r=0
rtick tick 0 1k

.control
altermod xlna.xwells.xdpw:diodeint rs = 0
altermod xlna.xwells.xdnw:diodeint rs = 0
* the vertical bipolars' collector currents, probed instance by instance
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save @q.xlna.xwells.xqn{$n}.qsky130_fd_pr__npn_05v5_w1p00l2p00[ic]
end
foreach n 1 2 3 4 5 6 7 8 9 10
  save @q.xlna.xwells.xqp{$n}.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
end
save v(rf_out) v(vdd) i(vdd) i(vsense_n) v(iref_n) v(iref_p) i(vfeedn) i(vfeedp)
save v(xlna.tapn) v(xlna.pw) v(xlna.tapp) v(xlna.nw) v(xlna.src) v(xlna.tank)
tran 1n 5.036u
write powerup.raw v(rf_out)

* IDLE FIGURES
* taken over the 200 ns before the tone, never from an operating point
meas tran supply_v avg v(vdd) from=4.8u to=5u
meas tran supply_a avg i(vdd) from=4.8u to=5u
meas tran reference_a avg i(vsense_n) from=4.8u to=5u
meas tran v_iref_n avg v(iref_n) from=4.8u to=5u
meas tran v_iref_p avg v(iref_p) from=4.8u to=5u
meas tran tap_n avg v(xlna.tapn) from=4.8u to=5u
meas tran well_n avg v(xlna.pw) from=4.8u to=5u
meas tran tap_p avg v(xlna.tapp) from=4.8u to=5u
meas tran well_p avg v(xlna.nw) from=4.8u to=5u
meas tran feedn_a avg i(vfeedn) from=4.8u to=5u
meas tran feedp_a avg i(vfeedp) from=4.8u to=5u
meas tran src_v avg v(xlna.src) from=4.8u to=5u
meas tran tank_v avg v(xlna.tank) from=4.8u to=5u

* the reference branch of mirror_n is fed from the bench, so it is added
let power_mw = (reference_a - supply_a) * supply_v * 1e3
let iref_n_headroom = supply_v - v_iref_n

* FOLD CURRENTS
* M1's current from the drop across Ls and M2's from the drop across Lo, the
* coils' series resistors at DC
let i1_ma = src_v / @r.xlna.xls.r1[resistance] * 1e3
let i2_ma = tank_v / @r.xlna.xlo.r1[resistance] * 1e3
let i2_over_i1 = i2_ma / i1_ma

let collector = 0 * v(vdd)
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let collector = collector + abs(@q.xlna.xwells.xqn{$n}.qsky130_fd_pr__npn_05v5_w1p00l2p00[ic])
end
foreach n 1 2 3 4 5 6 7 8 9 10
  let collector = collector + abs(@q.xlna.xwells.xqp{$n}.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic])
end
meas tran collector_a avg collector from=4.8u to=5u

* The two wells draw currents of opposite sign, so magnitudes are summed. The
* feeds carry the bipolars' base currents, so adding their collector currents
* counts each bipolar with its whole emitter current.
let feed_ua = (abs(tap_n - well_n) * abs(feedn_a) + abs(tap_p - well_p) * abs(feedp_a)) / 0.1 * 1e6
let bipolar_ua = collector_a * 1e6
let body_ua = feed_ua + bipolar_ua
print power_mw iref_n_headroom feed_ua bipolar_ua body_ua i1_ma i2_ma i2_over_i1
.endc
.end
