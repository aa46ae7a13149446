* Escli power stage

.subckt escli_power_stage VRES VFL GATE LX VSS RAIL_OK

* gate buffer, NMOS in an isolated p-well at VFL
XB1P D1 GATE VRES VRES sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6
XB1N D1 GATE VFL VFL sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
* a weak pull to VFL trims the shoot-through while the switch turns on slowly at no current
XB2P SG D1 NW NW sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=3 as=3 pd=21 ps=21
XB2N SG D1 CUT VFL sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.9 as=0.9 pd=6.6 ps=6.6

* safe default
* The buffer's pull to VFL returns through a device gated by the rail's RAIL_OK tap, so
* under a gap of about 3.2 V (fast) to 3.9 V (slow) the switch gate can only go to its off
* level. RAIL_OK is only 1.4 V above VFL at fast, so it is wide.
XB2S CUT RAIL_OK VFL VFL sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=6 as=6 pd=41 ps=41

* switch well, the higher of VRES and MID
* With the reservoir below the buffer the cascode passes LX to MID. NW then follows MID,
* so neither the switch channel nor its drain junction conducts back into the reservoir.
* MID dips 0.45 V under VFL as LX falls at the end of a shot, so XW1 and XW2 see MID
* through GUARD, the higher of MID and VFL, to keep their gates within 5.5 V at slow.
XG1 GUARD VFL MID GUARD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2 GUARD MID VFL GUARD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW1 NW GUARD VRES NW sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
XW2 NW VRES GUARD NW sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* During a shot MID sits within 0.2 V of VRES and XW1 is off, so XW3, on while the switch
* gate is low, ties NW to VRES for the gate buffer's turn-off charge.
XW3 NW SG VRES NW sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=3 as=3 pd=21 ps=21

* switch
* The outer gate's charge is lost into VFL every shot, so w=90 holds it to 1.12 pC at
* slow (54 ohm at Vsg 5.1 V). The cascode returns its channel charge at turn-off, so it
* is made as wide as the resistance needs. Each drawn strip is 0.96 um with three contact
* columns, and ad, as, pd and ps are those strips (five drains and six sources of 9 um).
* Even so the RC netlist puts about 3 ohm in each side of the switch's strips, so the
* cascode grows from 250 to 300 (17 ohm at slow) to keep the path under 100 ohm at fast.
XSW MID SG VRES NW sky130_fd_pr__pfet_g5v0d10v5 w=90 l=0.5 ad=43.2 as=51.8 pd=99.6 ps=119.5

* cascode, gate at VFL, own n-well at MID, thirty 10 um fingers
XCAS LX VFL MID MID sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 ad=144 as=154 pd=329 ps=351

* freewheel, gate grounded
* 1000 um2 of drain junction with the channel below it holds LX at -0.72 V for 2.2 mA
* at 0 C. At l=1 its leakage at 10 V is far under that of l=0.5.
XFW LX VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 ad=1000 as=60 pd=410 ps=401

.ends
