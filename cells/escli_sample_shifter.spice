* Escli sampling level shifter, VDD logic to VRES/VFL

* The divider's copy of the level shifter, without the switch copy's brown-out keeper. A
* keeper disabled in the same cell leaves its node floating, and at fast and 70 C leakage
* takes it 1.2 V under VFL, past 5.5 V on the device it drives. The divider's own bound
* after VDD falls is the string's bottom switch.
.subckt escli_sample_shifter VDD VSS VRES VFL IN HOLD OUT RAIL_OK

* input gating, SET = IN and not HOLD
* The SET and RESET drivers are l=1, so their edges take about 1 ns. A faster falling
* edge kicks the pull-down's drain below ground through its Cgd, and the cascode's well
* carries the kick into the latch node, 0.3 V under VFL (5.52 V on the latch PMOS at slow).
XGI1 INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.13 as=0.13 pd=1.44 ps=1.44
XGI2 INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.25 as=0.25 pd=2.28 ps=2.28
XGN1 SET INB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.13 as=0.13 pd=1.44 ps=1.44
XGN2 SET HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.13 as=0.13 pd=1.44 ps=1.44
XGN3 GNM INB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.5 as=0.5 pd=3.96 ps=3.96
XGN4 SET HOLD GNM VDD sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.5 as=0.5 pd=3.96 ps=3.96
XGR1 RESET SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.13 as=0.13 pd=1.44 ps=1.44
XGR2 RESET SET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.25 as=0.25 pd=2.28 ps=2.28

* pull-downs
* One of the two always holds VRES on its drain. At l=0.5 that leaks 5 nA at fast and
* 70 C, at l=0.7 about 0.6 nA, and w=2 still beats the latch PMOS at 1.62 V of drive.
XDS DS SET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.7 ad=0.6 as=0.6 pd=4.6 ps=4.6
XDR DR RESET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.7 ad=0.6 as=0.6 pd=4.6 ps=4.6

* cascodes, gate at VFL
* Each sits in its own n-well tied to its source. Without body effect the pull reaches
* VFL + 1 V, under the trip point of the latch at a 3.8 V gap.
XKS DS VFL LB LB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6
XKR DR VFL LA LA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6

* latch, PMOS at VRES and NMOS in an isolated p-well at VFL
* Most of the flip charge is the PMOS fighting the pull-down while the far node swings,
* so the latch devices stay near minimum and the load hangs on its own inverter.
XLP1 LA LB VRES VRES sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.13 as=0.13 pd=1.44 ps=1.44
XLP2 LB LA VRES VRES sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.13 as=0.13 pd=1.44 ps=1.44
XLN1 LA LB VFL VFL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.44 ps=1.44
XLN2 LB LA CUT VFL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.44 ps=1.44

* output inverter
XOP OUT LA VRES VRES sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.44 ps=1.44
XON OUT LA CUT VFL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.44 ps=1.44

* safe default
* The pulls toward the on state (LB and OUT to VFL) return through one device gated by
* the rail's RAIL_OK tap, 1.4 to 2.0 V above a working VFL. Under a gap of about 3.2 V
* (fast) to 3.9 V (slow) it opens, so the latch relaxes to off and OUT rests at VRES.
XCUT CUT RAIL_OK VFL VFL sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
