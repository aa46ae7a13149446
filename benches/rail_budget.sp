Escli floating rail charge budget against the divider level shifter

* The divider's level shifter flips twice a period and leaves charge on VFL; the idle sink
* must remove more than that, less what it spends following the pump, or the gap shrinks.

* supplies
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 1
Cvdd vdd 0 100p
Vbench vbench 0 {vdd}

* sampling as in the macro: 2.3 us each 100 us
Vsample sample_src 0 pulse(0 {vdd} 10u 5n 5n 2.3u 100u)
Xsample sample_src 0 0 vbench vbench sample sky130_fd_sc_hd__buf_2
Xtie 0 0 vdd vdd tie_high tie_low sky130_fd_sc_hd__conb_1
Ibias vbench ibias 10n

* reservoir at 8.5 V
Vres vres_src 0 8.5
Rres vres_src vres 100
Cres vres 0 10n

* Sense sources split the rail's sink current from the shifter's current into VFL.
Xbias vdd 0 ibias tie_low nb pb pb2 escli_bias
Xrail vres vfl nb tie_low rail_vss rail_ok escli_rail
Vsink rail_vss 0 0
Vls vfl vfl_ls 0
Xls_div vdd 0 vres vfl_ls sample tie_low div_gate rail_ok escli_sample_shifter
Xdiv vdd vres div_gate sample tap_hi tap_lo 0 escli_divider

* divider string floating at its level, 0.487 of the reservoir between samples (divider bench)
* The operating point cannot find that level by itself, and can land in a false solution of the
* resistor model at kilovolts.
.ic v(xdiv.bottom)={0.487*8.5} v(xdiv.n1)={0.487*8.5} v(xdiv.string_hi)={0.487*8.5}
+ v(xdiv.string_lo)={0.487*8.5} v(xdiv.n4)={0.487*8.5} v(xdiv.n5)={0.487*8.5}
+ v(xdiv.n6)={0.487*8.5} v(xdiv.n7)={0.487*8.5} v(xdiv.n8)={0.487*8.5}
+ v(xdiv.n9)={0.487*8.5} v(xdiv.n10)={0.487*8.5} v(xdiv.n11)={0.487*8.5}
+ v(xdiv.n12)={0.487*8.5} v(xdiv.n13)={0.487*8.5} v(xdiv.n14)={0.487*8.5}
+ v(xdiv.n15)={0.487*8.5} v(xdiv.n16)={0.487*8.5} v(xdiv.n17)={0.487*8.5}
+ v(xdiv.n18)={0.487*8.5} v(xdiv.n19)={0.487*8.5} v(xdiv.top)={0.487*8.5}

.control
set num_threads=1
save i(vsink) i(vls) v(vfl) v(vres)
tran 20n 305u
* the second and third periods
meas tran q_sink integ i(vsink) from=105u to=305u
meas tran q_ls integ i(vls) from=105u to=305u
let sink_pc = q_sink / 2 * 1e12
* i(vls) is negative when the shifter pushes charge into VFL
let ls_vfl_pc = -q_ls / 2 * 1e12
* following the pump's 22 V/s through the rail's 30 pF takes 0.066 pC a period
let rail_margin_pc = sink_pc - 0.066 - ls_vfl_pc
print sink_pc ls_vfl_pc rail_margin_pc
.endc
.end
