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
* no window here, so the preset sample after release ends at the next CLK rise
Xaon vdd 0 clk pd hold 0 0 fire_raw 0 0 sample strobe fire armed escli_aon
Xbias vdd 0 ibias pd nb pb pb2 escli_bias
Xrail vres vfl nb armed 0 rail_ok escli_rail
Xls_switch vdd 0 vres vfl fire hold switch_gate rail_ok vfl escli_level_shifter
Xpower vres vfl switch_gate lx 0 rail_ok escli_power_stage

* inductor to a buffer held at 1.6 V, so the inductor current is the current through LX
Clx lx 0 10p
Lbuck lx lx_r 15m
Rbuck lx_r lx_s 60
Vil lx_s vbuf 0
Vbuf vbuf 0 1.6

Xguide 0 step_guide

.control
set num_threads=1
save v(hold) v(fire) i(vil) v(switch_gate) v(clk) v(pd) v(vdd)
tran 100n 200u 0 1u

* current through LX from the start
let il = i(vil)
let il_abs = abs(il)
meas tran il_peak max il_abs
meas tran lx_charge integ il
let hold_switch_peak_ua = il_peak * 1e6
let hold_lx_charge_pc = lx_charge * 1e12
meas tran hold_fire_max_v max v(fire) from=0 to=168u

* release, in clock edges from the first rise after PD falls (that rise is edge 1)
meas tran vsup find v(vdd) at=1u
let level = vsup / 2
set mid = "$&level"
meas tran pd_fall when v(pd)=$mid fall=1
meas tran hold_release when v(hold)=$mid fall=1
let level = pd_fall
set after = "$&level"
meas tran first_rise when v(clk)=$mid rise=1 from=$after
let hold_release_us = hold_release * 1e6
let hold_release_edge = floor((hold_release - first_rise) / 50u + 0.5) + 1
print hold_switch_peak_ua hold_lx_charge_pc hold_release_us hold_release_edge
.endc
.end
