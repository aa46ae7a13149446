Escli floating rail start-up while the pump charges the reservoir, in both orders of power-up

* rail, both level shifters and the power stage, as in the macro
.subckt startup_chain VDD VRES IBIAS HOLD SAMPLE FIRE ARMED VFL LX RAIL_OK
Xbias VDD 0 IBIAS HOLD NB PB PB2 escli_bias
Xrail VRES VFL NB ARMED 0 RAIL_OK escli_rail
Xls_div VDD 0 VRES VFL SAMPLE HOLD DIV_GATE RAIL_OK escli_sample_shifter
* divider switch, its drain into the 20 Mohm string
Xdiv_sw DIV_TOP DIV_GATE VRES VRES sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
Rstring DIV_TOP 0 20meg
Xls_switch VDD 0 VRES VFL FIRE HOLD SWITCH_GATE RAIL_OK VFL escli_level_shifter
Xpower VRES VFL SWITCH_GATE LX 0 RAIL_OK escli_power_stage
.ends

* logic inputs through kit buffers on the bench supply: power-down, nothing fires
.subckt startup_inputs VBENCH HOLD SAMPLE FIRE ARMED
Xhold VBENCH 0 0 VBENCH VBENCH HOLD sky130_fd_sc_hd__buf_2
Xsample 0 0 0 VBENCH VBENCH SAMPLE sky130_fd_sc_hd__buf_2
Xfire 0 0 0 VBENCH VBENCH FIRE sky130_fd_sc_hd__buf_2
Xarmed 0 0 0 VBENCH VBENCH ARMED sky130_fd_sc_hd__buf_2
.ends

* inductor to the buffer, held by a source so nothing rings, and the board's 10 pF at LX
.subckt startup_load LX
Clx LX 0 10p
Lbuck LX lx_r 15m
Rbuck lx_r lx_s 60
Vbuf lx_s 0 1.6
.ends

* order a: supplies and bias present, the pump lifts the reservoir from 0 V
* The pump runs at its own 22 V/s. A faster ramp would push more displacement current
* through the hold capacitor into VFL while the reservoir is under the stack's drop.
Vvdd_a vdd_a_src 0 {vdd}
Rvdd_a vdd_a_src vdd_a 1
Cvdd_a vdd_a 0 100p
Vbench_a vbench_a 0 {vdd}
Ibias_a vbench_a ibias_a 10n
Cibias_a ibias_a 0 1p
Cres_a vres_a 0 10n
Bpump_a 0 vres_a i = 220n * max(0, min(1, (10.05 - v(vres_a)) / 0.1))
Xin_a vbench_a hold_a sample_a fire_a armed_a startup_inputs
Xa vdd_a vres_a ibias_a hold_a sample_a fire_a armed_a vfl_a lx_a ok_a startup_chain
Xload_a lx_a startup_load

* order b: the reservoir sits at the clamp, then supplies and bias come up at 1 ms
Vvdd_b vdd_b_src 0 pwl(0 0 1m 0 1.1m {vdd})
Rvdd_b vdd_b_src vdd_b 1
Cvdd_b vdd_b 0 100p
Vbench_b vbench_b 0 pwl(0 0 1m 0 1.1m {vdd})
Ibias_b vbench_b ibias_b pwl(0 0 1m 0 1.1m 10n)
Cibias_b ibias_b 0 1p
Cres_b vres_b 0 10n
Bpump_b 0 vres_b i = 220n * max(0, min(1, (10.05 - v(vres_b)) / 0.1))
Xin_b vbench_b hold_b sample_b fire_b armed_b startup_inputs
Xb vdd_b vres_b ibias_b hold_b sample_b fire_b armed_b vfl_b lx_b ok_b startup_chain
Xload_b lx_b startup_load

* reservoirs only; the rail starts from its own operating point
.ic v(vres_a)=0 v(vres_b)=10

.control
set num_threads=1
save vres_a vfl_a lx_a ok_a vres_b vfl_b lx_b ok_b i(v.xload_a.vbuf) i(v.xload_b.vbuf)
+ xa.switch_gate xb.switch_gate xa.div_gate xb.div_gate xa.xpower.sg xb.xpower.sg
+ xa.xpower.nw xb.xpower.nw xa.xpower.mid xb.xpower.mid
tran 10u 520m 0 500u

let gap_a = v(vres_a) - v(vfl_a)
let gap_b = v(vres_b) - v(vfl_b)
meas tran gap_at_6v_v find gap_a when v(vres_a)=6 rise=1
meas tran gap_end_a find gap_a at=519m
meas tran gap_end_b find gap_b at=519m
meas tran vres_end_a find v(vres_a) at=519m
meas tran vres_end_b find v(vres_b) at=519m

* worse end gap: the one nearer an edge of the 3.8 to 5.3 V window
let margin_a = gap_end_a - 3.8
if 5.3 - gap_end_a < margin_a
  let margin_a = 5.3 - gap_end_a
end
let margin_b = gap_end_b - 3.8
if 5.3 - gap_end_b < margin_b
  let margin_b = 5.3 - gap_end_b
end
let gap_end_v = gap_end_a
if margin_b < margin_a
  let gap_end_v = gap_end_b
end
let vres_end_v = vres_end_a
if vres_end_b < vres_end_a
  let vres_end_v = vres_end_b
end

* charge through LX, from the inductor current at the buffer's source
let q_a = integ(i(v.xload_a.vbuf))
let q_b = integ(i(v.xload_b.vbuf))
let lx_charge_a_nc = vecmax(abs(q_a)) * 1e9
let lx_charge_b_nc = vecmax(abs(q_b)) * 1e9
let lx_charge_nc = lx_charge_a_nc
if lx_charge_b_nc > lx_charge_a_nc
  let lx_charge_nc = lx_charge_b_nc
end

* hand-over from the start-up sink to the follower: the gap must rise without turning back,
* so the steepest fall of the gap once it passes 3 V shows any hunting at the threshold
let slope_a = deriv(gap_a)
let slope_b = deriv(gap_b)
meas tran t3_a when gap_a=3 rise=1
meas tran gap_fall_a_v_per_s min slope_a from=$&t3_a to=519m
meas tran gap_fall_b_v_per_s min slope_b from=1.2m to=519m

print gap_at_6v_v gap_end_v lx_charge_nc vres_end_v
print gap_end_a gap_end_b lx_charge_a_nc lx_charge_b_nc vres_end_a vres_end_b
print gap_fall_a_v_per_s gap_fall_b_v_per_s
.endc
.end
