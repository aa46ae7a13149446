Escli power-down release with the sequencer waking with FIRE high

* The sequencer's raw FIRE is driven high from the start, as a sequencer that powers up
* in a random state might give, until HOLD has cleared. The switch must stay off.

.include $ROOT/benches/step_guide.spice

* supplies
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 1
Cvdd vdd 0 100p
Vbench vbench 0 {vdd}

* power-down released after 5 us; the hold clears on the clock fall after the second rise
Vpd pd_src 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
Xpd pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
Vclk clk_src 0 pulse(0 {vdd} 20u 5n 5n 50u 100u)
Xclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
Vfire fire_src 0 pwl(0 {vdd} 169u {vdd} 169.005u 0)
Xfire fire_src 0 0 vbench vbench fire_raw sky130_fd_sc_hd__buf_2
Ibias vbench ibias 10n

* reservoir at 5 V, below the lower threshold
Vres vres_src 0 5
Rres vres_src vres 100
Cres vres 0 10n

* hold, rail and switch as in the macro
Xaon vdd 0 clk pd hold 0 0 fire_raw 0 sample strobe fire armed bias_hold escli_aon
Xbias vdd 0 ibias bias_hold nb pb pb2 escli_bias
Xrail vres vfl nb armed 0 escli_rail
Xls_switch vdd 0 vres vfl fire hold switch_gate escli_level_shifter
Xpower vres vfl switch_gate lx 0 escli_power_stage
Clx lx 0 10p
Lbuck lx lx_r 15m
Rbuck lx_r lx_s 60
Vil lx_s vbuf 0
Cbuf vbuf 0 100n

.ic v(vbuf)=1.6

Xguide 0 step_guide

.control
set num_threads=1
save v(hold) v(fire) i(vil) v(switch_gate)
tran 100n 200u 0 1u
let il_abs = abs(i(vil))
meas tran il_peak max il_abs
let hold_switch_peak_ua = il_peak * 1e6
meas tran hold_fire_max_v max v(fire) from=0 to=168u
meas tran hold_release when v(hold)=0.9 fall=1
let hold_release_us = hold_release * 1e6
print hold_switch_peak_ua hold_release_us
.endc
.end
