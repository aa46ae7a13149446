Escli shots with a timer stuck low, 9 V into 1.6 V

.include $ROOT/benches/shot_harness.spice
.include $ROOT/benches/step_guide.spice

* supplies
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 1
Cvdd vdd 0 100p
Vbench vbench 0 {vdd}

* power-down release, then the 10 kHz clock; the third rise samples and fires
Vpd pd_src 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
Xpd pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
Vclk clk_src 0 pulse(0 {vdd} 20u 5n 5n 50u 100u)
Xclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2

* reference and bias
Vref vref_src 0 0.9
Rref vref_src vref 10k
Ibias vbench ibias 10n
Cibias ibias 0 1p

* reservoir at 9.0 V, inductor and buffer at 1.6 V
Cres vres 0 10n
Clx lx 0 10p
Lbuck lx lx_r 15m
Rbuck lx_r lx_s 60
Vil lx_s vbuf 0
Cbuf vbuf 0 100n

* timers cut from the sequencer by kit gates
* TON_DONE never reaches the sequencer in the first shot (clock rise at 220 us), and WIN_DONE
* never does in the two periods after it, so the sample from 320 us has no window.
Vton_enable ton_enable_src 0 pwl(0 0 300u 0 300.01u {vdd})
Vwin_enable win_enable_src 0 pwl(0 {vdd} 300u {vdd} 300.01u 0)
Xton_gate ton_done ton_enable_src 0 0 vbench vbench ton_in sky130_fd_sc_hd__and2_1
Xwin_gate win_done win_enable_src 0 0 vbench vbench win_in sky130_fd_sc_hd__and2_1

* The guide stops 27.2 us into a period, before the maximum on-time ends, so a second
* run of 10 ns corners carries the step to the end of the stuck shot.
Xguide 0 step_guide
Vguide_stuck guide_stuck 0 pulse(0 1m 227u 1n 1n 4n 10n 300)
Rguide_stuck guide_stuck 0 1meg

Xshot vdd vbench vres lx vref ibias clk pd win_done win_in ton_done ton_in fire switch_gate vfl
+ shot_harness

.ic v(vres)=9.0 v(vbuf)=1.6

.control
set num_threads=1
save v(vdd) v(vres) i(vil) v(fire) v(switch_gate) v(vfl) v(xshot.sample)
tran 10n 440u 0 1u
let il = i(vil)
meas tran supply find v(vdd) at=100u
let half = supply / 2
set mid = "$&half"

* shot with TON_DONE stuck
meas tran peak max il from=200u to=300u
let ton_stuck_peak_ma = peak * 1e3
let gate_mid = (v(vres) + v(vfl)) / 2
let gate_low = gate_mid - v(switch_gate)
meas tran switch_on when gate_low=0 rise=1
meas tran switch_off when gate_low=0 fall=1
let ton_stuck_conduction_us = (switch_off - switch_on) * 1e6

* sample with WIN_DONE stuck: no shot, and SAMPLE ends at the next clock rise
* SAMPLE's first pulse is the preset after HOLD clears at 170 us, the second the shot's sample
* at 220 us, so the stuck one from 320 us is the third.
meas tran fire_late max v(fire) from=300u to=440u
let win_stuck_fire_v = fire_late
meas tran sample_up when v(xshot.sample)=$mid rise=3
meas tran sample_down when v(xshot.sample)=$mid fall=3
let win_stuck_sample_us = (sample_down - sample_up) * 1e6
print ton_stuck_peak_ma ton_stuck_conduction_us win_stuck_fire_v win_stuck_sample_us
.endc
.end
