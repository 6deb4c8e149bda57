clinicfold wanted-tone gain beside a 2.40 GHz blocker
.include ../spice/lna.spice
.include refs.spice

* SOURCES
* Available powers from 50 ohm in dBm. The blocker runs at the lower band edge,
* 40 MHz below the wanted tone. The expressions hold no spaces, because signoff
* reads a value after = only up to its first space when it checks that a swept
* parameter reaches the circuit.
.param wanted=-60
.param blocker=-25
.param wanted_amplitude={sqrt(8*50*1e-3*pow(10,wanted/10))}
.param blocker_amplitude={sqrt(8*50*1e-3*pow(10,blocker/10))}

* SETTLING
* 2.40 and 2.44 GHz repeat every 25 ns, so the 50 ns window after settle holds a
* whole number of cycles of both tones and of every mixing product between them.
* The blocker shifts the bias, which recovers over several hundred ns, so the
* bench settles far longer than the two-tone bench. At 100 ns the gain change
* reads 1.5 dB more compression at tt and 1.5 dB less expansion at ss_cold than
* at 1 us (-15 dBm), and at 550 ns it lies within 0.1 dB of 1 us at -25 and
* -15 dBm (runs/blocker_settle.md). At -10 dBm the tt run is still 0.4 dB off.
* The tolerances are those of the two-tone bench. Steps of at most 2 ps read
* within 0.001 dB of 1 ps at tt and ss_cold (runs/blocker_step.md) at half the
* cost.
.options reltol=1e-6 vntol=1e-10
.param settle=550n
.param step=2p
.tran 2p {settle+50n} 0 {step}

vdd vdd 0 {vdd}
vbench supply 0 {vdd}
xrefs supply iref_n iref_p bench_refs
* gain_low=1 selects the low-gain mode
.param gain_low=0
vcontrol control 0 {(1-gain_low)*vdd}
xcontrol supply control gain_low bench_inverter
xlna rf_in rf_out vdd 0 iref_n iref_p gain_low lna

vwanted emf1 0 dc 0 sin(0 {wanted_amplitude} 2.44g)
vblocker emf emf1 dc 0 sin(0 {blocker_amplitude} 2.40g)
rsource emf rf_in 50
rload rf_out 0 50

.control
altermod xlna.xwells.xdpw:diodeint rs = 0
altermod xlna.xwells.xdnw:diodeint rs = 0
save v(rf_out)

* WITH THE BLOCKER
run
linearize v(rf_out)
write blocker.raw v(rf_out)

* REFERENCE
* The same transient with the blocker's amplitude at zero. Control commands
* read no .param, so its frequency is written out and must follow the source.
alter @vblocker[sin] = [ 0 0 2.40g ]
run
linearize v(rf_out)
write reference.raw v(rf_out)
.endc
.end
