* Reference currents for the bench, from kit transistors on a supply that follows vdd.
* Each output device runs in weak inversion, so it holds its current down to about
* 0.1 V across it and collapses beyond that, as an on-chip reference would.
* The current into iref_n rises as T^1.4 (absolute temperature), as from a
* constant-gm reference. At a fixed current M1's gm falls 12 % from 0 to 70 C
* in moderate inversion, and S21 at typical with it. The sink at iref_p is
* fixed, because M2's pin rises hot and the sink then delivers more.
* About 20.6 uA reaches iref_n and 23 uA leaves iref_p at typical, 27 C.

* Scales both references for the power sweep (signoff sim --at iref_scale=0.8)
.param iref_scale=1

.subckt bench_refs supply iref_n iref_p
.param iref_n={24.42u*iref_scale} iref_p={25.3u*iref_scale}

* PMOS source into iref_n
bsetn setn 0 i={iref_n}*pwr((temper+273.15)/300.15,1.4)*max(min(v(supply)/{vdd},1),0)
xdiode_p setn setn supply supply sky130_fd_pr__pfet_01v8_lvt w=400 l=2 nf=40
+ as=58 ad=58 ps=136 pd=136
xout_p iref_n setn supply supply sky130_fd_pr__pfet_01v8_lvt w=400 l=2 nf=40
+ as=58 ad=58 ps=136 pd=136

* NMOS sink from iref_p
bsetp supply setp i={iref_p}*max(min(v(supply)/{vdd},1),0)
xdiode_n setp setp 0 0 sky130_fd_pr__nfet_01v8_lvt w=400 l=2 nf=40
+ as=58 ad=58 ps=136 pd=136
xout_n iref_p setp 0 0 sky130_fd_pr__nfet_01v8_lvt w=400 l=2 nf=40
+ as=58 ad=58 ps=136 pd=136
.ends bench_refs

* Drive of the gain_low pin: a 0.6 V inverter of kit transistors on the bench
* supply, as the radio's control logic would drive it, with the edge that its
* own devices give. A deck feeds its input from {(1-gain_low)*vdd}, so
* gain_low=0 holds the high-gain mode.
.subckt bench_inverter supply in out
xn out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xp out in supply supply sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
.ends bench_inverter
