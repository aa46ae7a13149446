Escli floating rail, gap at both sink currents and droop over twenty shots

* supplies and bias
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 1
Cvdd vdd 0 100p
Inb 0 nb 10n
Xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cnb nb 0 50f

* logic inputs through kit buffers
* The shot period is cut from 100 us to 30 us to keep the run under a minute. The sink
* then returns 1.2 pC between shots instead of 4 pC, so the droop reads high.
Vfire fire_src 0 pulse(0 {vdd} 5u 1n 1n 4.1u 30u 20)
Xbfire fire_src 0 0 vdd vdd fire sky130_fd_sc_hd__buf_2
Vhold hold_src 0 0
Xbhold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
Vidle idle_src 0 0
Xbidle idle_src 0 0 vdd vdd disarmed sky130_fd_sc_hd__buf_2
Varm arm_src 0 {vdd}
Xbarm arm_src 0 0 vdd vdd armed sky130_fd_sc_hd__buf_2

* gap at 6 V and 10 V, idle and boosted, each rail on its own ammeter
V6 r6 0 6
V10 r10 0 10
Vi6 r6 s6i 0
Xi6 s6i f6i nb disarmed 0 ok6i escli_rail
Vb6 r6 s6b 0
Xb6 s6b f6b nb armed 0 ok6b escli_rail
Vi10 r10 s10i 0
Xi10 s10i f10i nb disarmed 0 ok10i escli_rail
Vb10 r10 s10b 0
Xb10 s10b f10b nb armed 0 ok10b escli_rail

* twenty shots from a held 10 V reservoir
Vres res_src 0 10
Rres res_src vres 10
Cres vres 0 100n
Xrail vres vfl nb armed 0 rail_ok escli_rail
Xls vdd 0 vres vfl fire hold gate rail_ok vfl escli_level_shifter
Xps vres vfl gate lx 0 rail_ok escli_power_stage
Lout lx lxr 15m
Rout lxr buf 60
Cbuf buf 0 100n
Vbuf buf_src 0 1.6
Rload buf_src buf 1k

* one shot's gate charge, 1.3 pC from the reservoir into VFL, on a boosted rail alone
Vkick kick_src 0 10
Rkick kick_src vres_k 10
Ckick vres_k 0 100n
Xkick vres_k vfl_k nb armed 0 ok_k escli_rail
Ikick vres_k vfl_k pulse(0 1.3u 300u 10n 10n 1u 1)

.ic v(xls.lb)=10 v(buf)=1.6 v(lx)=1.6 v(lxr)=1.6

.options method=gear
.control
set num_threads=1
save vres vfl lx fire r6 r10 f6i f6b f10i f10b i(vi6) i(vi10) i(vb6) i(vb10) vfl_k
op
let gap_idle_6 = v(r6)-v(f6i)
let gap_idle_10 = v(r10)-v(f10i)
let gap_boost_6 = v(r6)-v(f6b)
let gap_boost_10 = v(r10)-v(f10b)
let rail_idle_6v_na = i(vi6)*1e9
let rail_idle_10v_na = i(vi10)*1e9
let rail_boost_6v_na = i(vb6)*1e9
let rail_boost_10v_na = i(vb10)*1e9
let rail_gap_idle_v = gap_idle_6
if gap_idle_10 < rail_gap_idle_v
  let rail_gap_idle_v = gap_idle_10
end
let rail_gap_boost_v = gap_boost_6
if gap_boost_10 > rail_gap_boost_v
  let rail_gap_boost_v = gap_boost_10
end
let rail_gap_idle_6v_v = gap_idle_6
let rail_gap_idle_10v_v = gap_idle_10
let rail_gap_boost_6v_v = gap_boost_6
let rail_gap_boost_10v_v = gap_boost_10
print rail_gap_idle_v rail_gap_boost_v rail_gap_idle_6v_v rail_gap_idle_10v_v rail_gap_boost_6v_v rail_gap_boost_10v_v
print rail_idle_6v_na rail_idle_10v_na rail_boost_6v_na rail_boost_10v_na

tran 5n 605u 0 200n
let gap = v(vres)-v(vfl)
meas tran gap_start find gap at=4.9u
meas tran gap_low min gap from=5u to=605u
meas tran gap_end find gap at=604u
let rail_shot_droop_mv = (gap_start-gap_low)*1e3
let rail_gap_end_change_mv = (gap_start-gap_end)*1e3
print rail_shot_droop_mv rail_gap_end_change_mv

* kick response: rise, recovery time to within 5 mV, and any dip under the final level
meas tran kick_start find v(vfl_k) at=299u
meas tran kick_peak max v(vfl_k) from=300u to=302u
meas tran kick_low min v(vfl_k) from=302u to=604u
meas tran kick_end find v(vfl_k) at=604u
let kick_band = kick_end + 5m
meas tran kick_back when v(vfl_k)=$&kick_band fall=1 from=301.1u
let rail_kick_mv = (kick_peak - kick_start) * 1e3
let rail_kick_settle_us = (kick_back - 300u) * 1e6
let rail_kick_undershoot_mv = (kick_end - kick_low) * 1e3
print rail_kick_mv rail_kick_settle_us rail_kick_undershoot_mv
.endc
.end
