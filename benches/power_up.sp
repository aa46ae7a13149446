Escli power-up with PD low, from 0.9 V with the flops set to fire and from 0 V with the bias from rest

.include $ROOT/cells/escli_top.spice
.include $ROOT/benches/step_guide.spice

* macro in its application circuit, VDD rising from VSTART after TVDD at the slope of a rise
* from 0 V in TRISE, and the drivers' supply from VBENCH0 with it
* IBIAS follows VDD, as from a bias source on the same supply, or with BFIRST flows 10 nA
* from t = 0. The buffer is held by a source, so the charge through LX is a named branch.
.subckt power_up_bench VRES CLK_SRC VSTART
Vvdd vdd_src 0 pwl(0 {vstart} {tvdd + 1p} {vstart} {tvdd + 1p + trise * (1 - vstart / vdd)} {vdd})
Rvdd vdd_src VDD 1
Cvdd VDD 0 100p
Vbench VBENCH 0 pwl(0 {vbench0} {tvdd + 1p} {vbench0} {tvdd + 1p + trise} {vdd})
Xclk CLK_SRC 0 0 VBENCH VBENCH CLK sky130_fd_sc_hd__buf_2
Xpd 0 0 0 VBENCH VBENCH PD sky130_fd_sc_hd__buf_2
Vref vref_src 0 0.9
Rref vref_src VREF 10k
Bbias VBENCH IBIAS i = (1 - {bfirst}) * 10n * v(VDD) / {vdd} + {bfirst} * 10n * min(1, time / 1u)
Cibias IBIAS 0 1p
Clx LX 0 10p
Lbuck LX lx_r 15m
Rbuck lx_r lx_s 60
Vil lx_s VBUF 0
Vbuf VBUF 0 1.6
Xdut VDD 0 VRES LX CLK VREF IBIAS PD ARMED escli_top
Carmed ARMED 0 1p
.ends power_up_bench

Vclk clk_src 0 pulse(0 {vdd} 20u 5n 5n 50u 100u)
.param vres0=5.5 vstart=0.9 tvdd=0 trise=100u vbench0={vdd} bfirst=0
* reservoir held through 1 kohm, or with RRES open charged by the pump alone
.param rres=1k ipump=0
Vres vres_src 0 {vres0}
Rres vres_src vres {rres}
Cres vres 0 10n
Ipump 0 vres {ipump}
.ic v(vres)={vres0}
Xb vres clk_src vstart power_up_bench
Xguide 0 step_guide

* the state that fires: HOLD low, FIRE_RAW and ARMED_RAW high, at VSTART
* VDD starts at 0.9 V, under the reset's release and high enough for a flop to hold a state.
* From 0.7 V the kit cells' operating point failed at some corners, and ngspice's transient
* fallback, 10 us long, started the reservoir volts low with the flops already reset.
* At 5.5 V the rail sits collapsed, 0.8 V under the reservoir, as the pump leaves it with VDD
* absent. At 10 V it starts good, as a brown-out leaves it, because then nothing but the reset
* stops the first shot, and the count runs from the reset's release alone. With no sink bias
* the follower lifts VFL from the 4.5 V gap of the .ic where REF sits more than a threshold
* above it, drawing about 20 uA from the reservoir at the start at fast; at slow VFL stays
* within 50 mV of the .ic over the run. A collapsed rail at 10 V hands over to the follower
* about 2 ms after VDD returns (rail_startup bench, second order of power-up), far past this
* run.
.param gap0=0.8
.ic v(xb.xdut.hold)=0 v(xb.xdut.fire_raw)={vstart} v(xb.xdut.armed_raw)={vstart}
.ic v(xb.xdut.vfl)={vres0 - gap0}

* both shifters' latches off, as the operating point cannot choose between their states
.ic v(xb.xdut.xls_div.la)={vres0 - gap0} v(xb.xdut.xls_div.lb)={vres0}
.ic v(xb.xdut.xls_switch.la)={vres0 - gap0} v(xb.xdut.xls_switch.lb)={vres0}

* divider string
* At 5.5 V it starts discharged, as a long power-down leaves it. At 10 V it floats at 0.487
* of the reservoir, as the last sample before a brown-out leaves it (divider bench). The taps
* are left to the operating point behind their guards.
.param div0=0
.ic v(xb.xdut.xdiv.bottom)={div0} v(xb.xdut.xdiv.n1)={div0} v(xb.xdut.xdiv.string_hi)={div0}
+ v(xb.xdut.xdiv.string_lo)={div0} v(xb.xdut.xdiv.n4)={div0} v(xb.xdut.xdiv.n5)={div0}
+ v(xb.xdut.xdiv.n6)={div0} v(xb.xdut.xdiv.n7)={div0} v(xb.xdut.xdiv.n8)={div0}
+ v(xb.xdut.xdiv.n9)={div0} v(xb.xdut.xdiv.n10)={div0} v(xb.xdut.xdiv.n11)={div0}
+ v(xb.xdut.xdiv.n12)={div0} v(xb.xdut.xdiv.n13)={div0} v(xb.xdut.xdiv.n14)={div0}
+ v(xb.xdut.xdiv.n15)={div0} v(xb.xdut.xdiv.n16)={div0} v(xb.xdut.xdiv.n17)={div0}
+ v(xb.xdut.xdiv.n18)={div0} v(xb.xdut.xdiv.n19)={div0} v(xb.xdut.xdiv.top)={div0}
.ic v(xb.xdut.above_hi)=0 v(xb.xdut.below_hi)={vstart} v(xb.xdut.above_lo)=0 v(xb.xdut.below_lo)={vstart}

.control
set num_threads=1

save v(xb.vdd) v(vres) v(xb.lx) i(v.xb.vil) v(xb.xdut.por) v(xb.xdut.hold) v(xb.xdut.fire)
+ v(xb.xdut.rail_ok) v(xb.xdut.vfl) v(xb.xdut.switch_gate) v(xb.xdut.strobe)

* reservoir at 5.5 V, under the lower threshold: nothing may cross LX
alterparam vres0=5.5
reset
tran 100n 400u 0 1u
* A start from ngspice's transient fallback leaves the reservoir volts low, so the run stops.
if v(vres)[0] < 5.2
  let stop_run = reservoir_not_at_its_level_at_the_start
end
let q = integ(i(v.xb.vil))
let low_charge_nc = vecmax(abs(q)) * 1e9
let vsup = v(xb.vdd)
let released = (v(xb.xdut.por) lt (vsup / 2)) * (vsup gt 1)
let t_release = vecmin(time + 1 * (released lt 0.5))
let release_tran_v = vecmax(vsup * (time lt t_release))
let hold_rel = vecmin(time + 1 * (v(xb.xdut.hold) gt (vsup / 2)) + 1 * (time lt t_release))
let hold_release_us = hold_rel * 1e6
print release_tran_v low_charge_nc hold_release_us

* reservoir at 10 V: first shot counted from the release and RAIL_OK both being good
alterparam vres0=10
alterparam gap0=4.5
alterparam div0=4.87
reset
* At slow the reset's output falls to half of VDD only 60 us after VDD settles, so the run
* lasts until the first FIRE, up to 800 us.
stop when v(xb.xdut.fire) > 1.2
tran 100n 800u 0 1u
let vres_start_v = v(vres)[0]
if vres_start_v < 9.5
  let stop_run = reservoir_not_at_its_level_at_the_start
end
let vsup = v(xb.vdd)
let released = (v(xb.xdut.por) lt (vsup / 2)) * (vsup gt 1)
let t_release = vecmin(time + 1 * (released lt 0.5))
let ok = (v(xb.xdut.rail_ok) - v(xb.xdut.vfl)) gt 1.2
let t_rail_ok = vecmin(time + 1 * (ok lt 0.5))
let t_good = t_release
if t_rail_ok > t_good
  let t_good = t_rail_ok
end
let fired = v(xb.xdut.fire) gt (vsup / 2)
let t_fire = vecmin(time + 1 * (fired lt 0.5) + 1 * (time lt t_good))
let first_shot_cycles = 99
if t_fire < 0.5
  let first_shot_cycles = (t_fire - t_good) / 100u
end
let rail_ok_us = t_rail_ok * 1e6
if t_rail_ok > 0.5
  let rail_ok_us = 99999
end

* no shot before the first decision after the release
let decided = (v(xb.xdut.strobe) gt (vsup / 2)) * (time gt t_release)
let t_decision = vecmin(time + 1 * (decided lt 0.5))
let q = integ(i(v.xb.vil))
let early_charge_nc = vecmax(abs(q) * (time lt t_decision)) * 1e9
print first_shot_cycles rail_ok_us early_charge_nc vres_start_v
delete all

* from 0 V: VDD, the drivers and IBIAS rising together in 10 us with PD low, reservoir at
* 9 V with the pump alone
* The rail starts good and the string floats at its sampled level, as a brown-out leaves
* them, because a collapsed rail opens only 2 to 3 ms after the bias returns and by then
* NB has settled. The bias lines start from rest. Without bias the follower lifts VFL at
* fast, so there the first shot's peak also waits for the rail to recover.
alterparam vres0=9
alterparam vstart=0
alterparam gap0=4.5
alterparam div0=4.38
alterparam trise=10u
alterparam vbench0=0
alterparam rres=1e12
alterparam ipump=220n
reset
tran 100n 500u 0 1u
let il = i(v.xb.vil)
let t_on = vecmin(time + 1 * (il lt 0.3m))
let bias_late_peak_ma = vecmax(il * (time lt (t_on + 20u))) * 1e3
let fired = (v(xb.xdut.fire) gt 0.9) * (time gt (t_on - 10u)) * (time lt (t_on + 20u))
let bias_late_fire_us = integ(fired)[length(fired) - 1] * 1e6
let bias_late_shot_us = t_on * 1e6
print bias_late_peak_ma bias_late_fire_us bias_late_shot_us

* the same with 10 nA in IBIAS from 990 us before VDD starts to rise, so 1 ms or more before
* the reset releases
alterparam bfirst=1
alterparam tvdd=990u
reset
tran 100n 1.5m 0 1u
let il = i(v.xb.vil)
let t_on = vecmin(time + 1 * (il lt 0.3m))
let first_peak_ma = vecmax(il * (time lt (t_on + 20u))) * 1e3
let fired = (v(xb.xdut.fire) gt 0.9) * (time gt (t_on - 10u)) * (time lt (t_on + 20u))
let first_fire_us = integ(fired)[length(fired) - 1] * 1e6
let first_shot_us = (t_on - 990u) * 1e6
print first_peak_ma first_fire_us first_shot_us
.endc
.end
