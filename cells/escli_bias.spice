* Escli bias lines

.subckt escli_bias VDD VSS IBIAS HOLD NB PB PB2

* pad to reference line
* a short poly run keeps NB apart from the pin, so the 10 nA diode is a single device
XR1 IBIAS NB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=5

* reference diode
* one matching unit, w=4 l=16, gm/ID 23 at 10 nA (nfet_01v8 table); every NB consumer is this unit
XM1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold inverter
XM2 HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3 HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 10 nA line
XM4 N1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 PB HOLDB N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the ramp and comparator legs mirror it in the same w=4 l=16 unit
XM6 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7 PB HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up kick on PB
* PB carries about 7 pF of gate and would need over 300 us to slew down from VDD on 10 nA.
* When HOLD falls, XM9 and XM10 pull KICK from VDD to VSS, and the accumulation caps XCK
* take PB to its operating point at slow and under it elsewhere, where the diode pulls
* it back at once. DELAY then runs down on one NB unit and opens XM10 after about 4 us,
* so KICK floats and XCK no longer loads PB while it settles.
* XM8 is weak, so KICK rises slowly on entering power-down while XM7 holds PB at VDD.
XM8 KICK HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM9 KICKS HOLDB KICK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 KICKS DELAY VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_1 KICK PB KICK KICK sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCK_2 KICK PB KICK KICK sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM11 DELAY HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM12 DELAY HOLDB N3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM13 N3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCD DELAY VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* 1 nA line
* ten units of the reference device in series give a tenth of NB at every corner
XM14_1 N2 NB S1 VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM14_2 S1 NB S2 VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM14_3 S2 NB S3 VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM14_4 S3 NB S4 VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM14_5 S4 NB S5 VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM14_6 S5 NB S6 VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM14_7 S6 NB S7 VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM14_8 S7 NB S8 VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM14_9 S8 NB S9 VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM14_10 S9 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
