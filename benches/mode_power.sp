clinicfold idle supply power in both gain modes and their ratio
.include ../spice/lna.spice
.include refs.spice

* Two copies of the amplifier, each with its own supply, references and
* gain_low drive, one held in each mode. The ramp and the idle window follow
* the power-up testbench, whose power_mw this must match, but no tone is
* applied, so the steps stay coarse.
.param ramp=1u

vdd_high vdd_high 0 pwl(0 0 {ramp} {vdd})
vbench_high supply_high 0 pwl(0 0 {ramp} {vdd})
xrefs_high supply_high iref_n_bench_high iref_p_high bench_refs
vsense_high iref_n_bench_high iref_n_high 0
vcontrol_high control_high 0 {vdd}
xcontrol_high supply_high control_high gain_low_high bench_inverter
xhigh rf_in_high rf_out_high vdd_high 0 iref_n_high iref_p_high gain_low_high lna
rsource_high rf_in_high 0 50
rload_high rf_out_high 0 50

vdd_low vdd_low 0 pwl(0 0 {ramp} {vdd})
vbench_low supply_low 0 pwl(0 0 {ramp} {vdd})
xrefs_low supply_low iref_n_bench_low iref_p_low bench_refs
vsense_low iref_n_bench_low iref_n_low 0
vcontrol_low control_low 0 0
xcontrol_low supply_low control_low gain_low_low bench_inverter
xlow rf_in_low rf_out_low vdd_low 0 iref_n_low iref_p_low gain_low_low lna
rsource_low rf_in_low 0 50
rload_low rf_out_low 0 50

.control
set num_threads=1
altermod xhigh.xwells.xdpw:diodeint rs = 0
altermod xhigh.xwells.xdnw:diodeint rs = 0
altermod xlow.xwells.xdpw:diodeint rs = 0
altermod xlow.xwells.xdnw:diodeint rs = 0
save v(vdd_high) i(vdd_high) i(vsense_high) v(vdd_low) i(vdd_low) i(vsense_low) v(iref_p_high) v(iref_p_low)
tran 1n 5u

* IDLE FIGURES
* the same window as the power-up testbench, never an operating point
meas tran supply_v_high avg v(vdd_high) from=4.8u to=5u
meas tran supply_a_high avg i(vdd_high) from=4.8u to=5u
meas tran reference_a_high avg i(vsense_high) from=4.8u to=5u
meas tran supply_v_low avg v(vdd_low) from=4.8u to=5u
meas tran supply_a_low avg i(vdd_low) from=4.8u to=5u
meas tran reference_a_low avg i(vsense_low) from=4.8u to=5u
meas tran v_iref_p_high avg v(iref_p_high) from=4.8u to=5u
meas tran v_iref_p_low avg v(iref_p_low) from=4.8u to=5u

* the reference branch of mirror_n is fed from the bench, so it is added
let power_high_mw = (reference_a_high - supply_a_high) * supply_v_high * 1e3
let power_low_mw = (reference_a_low - supply_a_low) * supply_v_low * 1e3
let power_ratio = power_low_mw / power_high_mw
print power_high_mw power_low_mw power_ratio
.endc
.end
