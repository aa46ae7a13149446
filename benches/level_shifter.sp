Escli level shifter, divider and power-stage copies at 10 V and 6 V

* supplies and bias
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 1
Cvdd vdd 0 100p
Inb 0 nb 10n
Xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cnb nb 0 50f

* logic inputs through kit buffers
Vin in_src 0 pulse(0 {vdd} 1u 1n 1n 2u 4u)
Xbin in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
Vhold hold_src 0 pwl(0 0 6.5u 0 6.501u {vdd} 7.5u {vdd} 7.501u 0)
Xbhold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
Varm arm_src 0 {vdd}
Xbarm arm_src 0 0 vdd vdd armed sky130_fd_sc_hd__buf_2

* one copy of each shifter at one reservoir voltage
.subckt hvcase vdd nb in hold armed vres_src vres vres_div vfl div_out ps_gate
Rres vres_src vres 100
Cres vres 0 10n
Xrail vres vfl nb armed 0 rail_ok escli_rail
Xdiv vdd 0 vres_div vfl in hold div_out rail_ok escli_sample_shifter
* divider switch gate, about 10 fF
Xsw sw_d div_out vres vres sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
Rsw sw_d 0 1meg
Xps vdd 0 vres vfl in hold ps_gate rail_ok vfl escli_level_shifter
Xstage vres vfl ps_gate lx 0 rail_ok escli_power_stage
Rlx lx 0 100k
.ends

Vr10 r10 0 10
Vr6 r6 0 6
* the divider's copies draw VRES through their own ammeters
Xh10 vdd nb in hold armed r10 res10 sup10 fl10 div10 gate10 hvcase
Vm10 res10 sup10 0
Xh6 vdd nb in hold armed r6 res6 sup6 fl6 div6 gate6 hvcase
Vm6 res6 sup6 0

* latches start off
.ic v(xh10.xdiv.lb)=10 v(xh10.xps.lb)=10
.ic v(xh6.xdiv.lb)=6 v(xh6.xps.lb)=6

.control
set num_threads=1
save v(in) v(vdd) res10 fl10 div10 gate10 res6 fl6 div6 gate6 i(vm10) i(vm6)
tran 1n 9u
let half = v(vdd)[0]/2
let worst_on = 0
let worst_off = 0
let worst_delay = 0
let worst_energy = 0
let worst_static = 0
meas tran t_in_r when v(in)=half rise=1
meas tran t_in_f when v(in)=half fall=1
foreach case 10 6
  foreach copy div gate
    let on_v = v($copy$case) - v(fl$case)
    let off_v = v(res$case) - v($copy$case)
    let swing = v($copy$case) - (v(res$case) + v(fl$case))/2
    meas tran on_level find on_v at=2.9u
    meas tran off_level find off_v at=4.9u
    meas tran hold_level find off_v at=6.9u
    if abs(hold_level) > abs(off_level)
      let off_level = hold_level
    end
    meas tran t_out_f when swing=0 fall=1
    meas tran t_out_r when swing=0 rise=1
    let delay_fall = t_out_f - t_in_r
    let delay_rise = t_out_r - t_in_f
    echo case $case copy $copy on_level $&on_level off_level $&off_level fall_delay $&delay_fall rise_delay $&delay_rise
    if abs(on_level) > worst_on
      let worst_on = abs(on_level)
    end
    if abs(off_level) > worst_off
      let worst_off = abs(off_level)
    end
    if delay_fall > worst_delay
      let worst_delay = delay_fall
    end
    if delay_rise > worst_delay
      let worst_delay = delay_rise
    end
  end
  let ires = i(vm$case)
  let vres_now = v(res$case)
  meas tran q_fall integ ires from=0.9u to=2.5u
  meas tran q_rise integ ires from=2.9u to=4.5u
  meas tran i_off avg ires from=8u to=8.9u
  meas tran i_on avg ires from=6u to=6.4u
  meas tran v_res avg vres_now from=0.3u to=0.9u
  let e_fall = abs(q_fall)*v_res
  let e_rise = abs(q_rise)*v_res
  echo case $case flip energy fall $&e_fall rise $&e_rise static off $&i_off on $&i_on
  if e_fall > worst_energy
    let worst_energy = e_fall
  end
  if e_rise > worst_energy
    let worst_energy = e_rise
  end
  if abs(i_off) > worst_static
    let worst_static = abs(i_off)
  end
  if abs(i_on) > worst_static
    let worst_static = abs(i_on)
  end
end
let ls_on_level_mv = worst_on*1e3
let ls_off_level_mv = worst_off*1e3
let ls_delay_ns = worst_delay*1e9
let ls_flip_energy_pj = worst_energy*1e12
let ls_static_na = worst_static*1e9
print ls_on_level_mv ls_off_level_mv ls_delay_ns ls_flip_energy_pj ls_static_na
.endc
.end
