Escli brown-out, VDD and IBIAS lost in the middle of a shot and with SAMPLE high

.include $ROOT/benches/step_guide.spice

* shot path as in the shot bench
.subckt brownout_path VDD VRES LX VREF IBIAS CLK PD VFL FIRE SAMPLE
Xbias VDD 0 IBIAS PD NB PB PB2 escli_bias
Xrail VRES VFL NB ARMED_ISO 0 RAIL_OK escli_rail
Xheader VDD VDDL PD escli_header

Xaon VDD 0 CLK PD HOLD SAMPLE_RAW STROBE_RAW FIRE_RAW ARMED_RAW WIN_DONE SAMPLE STROBE FIRE
+ ARMED_ISO escli_aon
Xlogic VDDL 0 CLK HOLD WIN_DONE DECIDED ABOVE ABOVE TON_DONE TMAX_DONE
+ SAMPLE_RAW STROBE_RAW FIRE_RAW ARMED_RAW escli_logic

* both thresholds read above; DECIDED follows STROBE through a kit delay cell
Xtie 0 0 VDD VDD ABOVE TIE_LOW sky130_fd_sc_hd__conb_1
Xdecide STROBE 0 0 VDD VDD DECIDED sky130_fd_sc_hd__dlygate4sd3_1

Xwin VDD 0 PB VREF SAMPLE WIN_DONE escli_window
Xontime VDD 0 PB VREF FIRE TON_DONE escli_ontime
Xontime_max VDD 0 PB2 VREF FIRE TMAX_DONE escli_ontime_max

Xls_switch VDD 0 VRES VFL FIRE HOLD SWITCH_GATE RAIL_OK VFL escli_level_shifter
Xpower VRES VFL SWITCH_GATE LX 0 RAIL_OK escli_power_stage
.ends brownout_path

* sampling path alone, SAMPLE from a kit buffer on the macro's VDD
* The divider draws its reservoir through VSTRING, so the string current is a named branch.
.subckt sample_path VDD VRES IBIAS PD SAMPLE_SRC STRING_IN VFL
Xbias VDD 0 IBIAS PD NB PB PB2 escli_bias
Xrail VRES VFL NB 0 0 RAIL_OK escli_rail
Xsample SAMPLE_SRC 0 0 VDD VDD SAMPLE sky130_fd_sc_hd__buf_2
Xls_div VDD 0 VRES VFL SAMPLE 0 DIV_GATE RAIL_OK escli_sample_shifter
Xdiv VDD STRING_IN DIV_GATE SAMPLE TAP_HI TAP_LO 0 escli_divider
.ends sample_path

* host lines, driven from the bench's own supply
Vbench vbench 0 {vdd}
Vpd pd_src 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
Xpd pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
Vclk clk_src 0 pulse(0 {vdd} 20u 5n 5n 50u 100u)
Xclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
Vref vref_src 0 0.9
Rref vref_src vref 10k

* shot case: VDD and IBIAS fall in 1 us from 224 us, about 1.7 us into the shot
Vvdd vdd_src 0 pwl(0 {vdd} 224u {vdd} 225u 0)
Rvdd vdd_src vdd 1
Cvdd vdd 0 100p
Ibias vbench ibias pwl(0 10n 224u 10n 225u 0)
Cibias ibias 0 1p

* reservoir at 9.0 V, inductor into the buffer held at 1.6 V
Cres vres 0 10n
Clx lx 0 10p
Lbuck lx lx_r 15m
Rbuck lx_r lx_s 60
Vil lx_s vbuf 0
Vbuf vbuf 0 1.6

Xguide 0 step_guide
Xb vdd vres lx vref ibias clk pd vfl fire sample brownout_path

* sampling case: SAMPLE rises at 220 us and VDD and IBIAS fall in 1 us from 220.5 us
Vvdd2 vdd2_src 0 pwl(0 {vdd} 220.5u {vdd} 221.5u 0)
Rvdd2 vdd2_src vdd2 1
Cvdd2 vdd2 0 100p
Ibias2 vbench ibias2 pwl(0 10n 220.5u 10n 221.5u 0)
Cibias2 ibias2 0 1p
Vsample sample_src 0 pwl(0 0 220u 0 220.005u {vdd} 222.3u {vdd} 222.305u 0)
Cres2 vres2 0 10n
Vstring vres2 string_in 0
Xs vdd2 vres2 ibias2 pd sample_src string_in vfl2 sample_path

.ic v(vres)=9.0 v(vres2)=9.0
* divider string floating at its level, 0.487 of the reservoir between samples
.ic v(xs.xdiv.bottom)={0.487*9} v(xs.xdiv.n1)={0.487*9} v(xs.xdiv.string_hi)={0.487*9}
+ v(xs.xdiv.string_lo)={0.487*9} v(xs.xdiv.n4)={0.487*9} v(xs.xdiv.n5)={0.487*9}
+ v(xs.xdiv.n6)={0.487*9} v(xs.xdiv.n7)={0.487*9} v(xs.xdiv.n8)={0.487*9}
+ v(xs.xdiv.n9)={0.487*9} v(xs.xdiv.n10)={0.487*9} v(xs.xdiv.n11)={0.487*9}
+ v(xs.xdiv.n12)={0.487*9} v(xs.xdiv.n13)={0.487*9} v(xs.xdiv.n14)={0.487*9}
+ v(xs.xdiv.n15)={0.487*9} v(xs.xdiv.n16)={0.487*9} v(xs.xdiv.n17)={0.487*9}
+ v(xs.xdiv.n18)={0.487*9} v(xs.xdiv.n19)={0.487*9} v(xs.xdiv.top)={0.487*9}

* At chgtol=1e-15 the sequencer's SAMPLE flop fell by itself as WIN_DONE rose, in the step
* before the decision, and no shot came; a tenth of that charge keeps the flop.
.options chgtol=1e-16

.control
set num_threads=1
save v(vdd) v(vres) v(lx) v(vfl) v(fire) i(vil) v(vres2) v(vfl2) v(xs.sample) i(vstring)
+ v(xs.tap_hi) v(xs.tap_lo) v(xs.xdiv.string_hi) v(xs.xdiv.string_lo)
tran 10n 233u 0 1u

* shot case
let il = i(vil)
meas tran lx_on when v(lx)=4.5 rise=1
* the switch has opened once LX falls below ground, the freewheel's side; a shot still
* conducting at the end counts to the end
let open_after = vecmin(time + 1 * (v(lx) gt 0) + 1 * (time lt 224u))
let t_open = 233u
if open_after < t_open
  let t_open = open_after
end
let conduction_after_loss_us = (t_open - 224u) * 1e6
let shot_conduction_us = (t_open - lx_on) * 1e6
meas tran peak_after_loss max il from=224u
let peak_after_loss_ma = peak_after_loss * 1e3
meas tran vfl_min_v min v(vfl) from=200u
meas tran vres_end_v find v(vres) at=232.9u

* sampling case: the string conducts until its current stays under 20 nA
let istring = i(vstring)
meas tran sample_on when v(xs.sample)=0.9 rise=1
let t_string = vecmax(time * (istring gt 20n) * (time gt 220.5u))
if t_string < 220.5u
  let t_string = 220.5u
end
let divider_after_loss_us = (t_string - 220.5u) * 1e6
meas tran divider_end find istring at=232.9u
let divider_end_na = divider_end * 1e9
meas tran vfl2_min_v min v(vfl2) from=200u

* tap guards: the string charges to the reservoir through the top switch once the bottom opens
let guard_hi = v(xs.xdiv.string_hi) - v(xs.tap_hi)
let guard_lo = v(xs.xdiv.string_lo) - v(xs.tap_lo)
meas tran guard_hi_max max guard_hi from=200u
meas tran guard_lo_max max guard_lo from=200u
let guard_vds_max_v = guard_hi_max
if guard_lo_max > guard_vds_max_v
  let guard_vds_max_v = guard_lo_max
end
meas tran vres2_end_v find v(vres2) at=232.9u

print conduction_after_loss_us shot_conduction_us peak_after_loss_ma vfl_min_v vres_end_v
print divider_after_loss_us divider_end_na vfl2_min_v vres2_end_v guard_vds_max_v
.endc
.end
