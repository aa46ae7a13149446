Escli floating rail alone, idle gap at 6 V and 10 V

* bias, 10 nA into a diode of the rail's NB unit
Inb 0 nb 10n
Xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cnb nb 0 50f

* ARMED low through a kit buffer
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 1
Cvdd vdd 0 100p
Varm arm_src 0 0
Xbarm arm_src 0 0 vdd vdd armed sky130_fd_sc_hd__buf_2

* one rail at each reservoir voltage, each on its own source
V6 r6 0 6
R6 r6 s6 100
V10 r10 0 10
R10 r10 s10 100
X6 s6 f6 nb armed 0 ok6 escli_rail
X10 s10 f10 nb armed 0 ok10 escli_rail

.control
set num_threads=1
op
let gap_6 = v(s6)-v(f6)
let gap_10 = v(s10)-v(f10)

* both gaps go under the row's name, so each is judged
let rail_gap_idle_v = gap_6
print rail_gap_idle_v
let rail_gap_idle_v = gap_10
print rail_gap_idle_v
let rail_gap_idle_6v_v = gap_6
let rail_gap_idle_10v_v = gap_10
print rail_gap_idle_6v_v rail_gap_idle_10v_v
.endc
.end
