Escli first shot, 9 V into 1.6 V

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

Xguide 0 step_guide
Xshot vdd vbench vres lx vref ibias clk pd win_done win_done ton_done ton_done fire switch_gate vfl shot_harness

.ic v(vres)=9.0 v(vbuf)=1.6

.control
set num_threads=1
save v(vres) v(vbuf) i(vil) v(fire) v(switch_gate) v(vfl) v(ton_done) v(lx)
tran 10n 250u 0 1u
let il = i(vil)
set wr_singlescale
set wr_vecnames
wrdata shot.dat v(switch_gate) v(lx) il v(vres) v(vfl) v(fire)
meas tran peak max il
let peak_ma = peak * 1e3
meas tran fire_on when v(fire)=0.9 rise=1
meas tran fire_off when v(fire)=0.9 fall=1
let fire_us = (fire_off - fire_on) * 1e6
let gate_mid = (v(vres) + v(vfl)) / 2
let gate_low = gate_mid - v(switch_gate)
meas tran switch_on when gate_low=0 rise=1
meas tran switch_off when gate_low=0 fall=1
let conduction_us = (switch_off - switch_on) * 1e6

meas tran lx_min min v(lx)
let gap = v(vres) - v(vfl)
meas tran gap_before find gap at=219u
meas tran gap_after find gap at=248u
print peak_ma fire_us conduction_us lx_min gap_before gap_after
.endc
.end
