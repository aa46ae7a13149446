* Escli bias lines

.subckt escli_bias VDD VSS IBIAS HOLD NB PB PB2

* pad to reference line
* a short poly run keeps NB apart from the pin, so the 10 nA diode is a single device
XR1 IBIAS NB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=5

* reference diode
* gm/ID 23 at 10 nA/um (nfet_01v8 L=4 table)
XM1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold inverter
XM2 HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3 HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 10 nA line
XM4 N1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 PB HOLDB N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gm/ID 17 at 10 nA/um (pfet_01v8 L=4 table); the ramps mirror it in w=1 units
XM6 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7 PB HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 1 nA line
* ten units of the reference device in series give a tenth of NB at every corner
XM8_1 N2 NB S1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8_2 S1 NB S2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8_3 S2 NB S3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8_4 S3 NB S4 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8_5 S4 NB S5 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8_6 S5 NB S6 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8_7 S6 NB S7 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8_8 S7 NB S8 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8_9 S8 NB S9 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8_10 S9 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 PB2 HOLDB N2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* l=2 halves the gate load, so the line settles within a period of HOLD falling (gm/ID 19, pfet_01v8 L=2 table)
XM16 PB2 PB2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 PB2 HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire load
CW1 NB VSS 5f
CW2 PB VSS 5f
CW3 PB2 VSS 5f
CW4 HOLD VSS 2f
.ends
