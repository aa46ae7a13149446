* Escli floating rail

.subckt escli_rail VRES VFL NB ARMED VSS

* hold capacitor
* 19 plates give 34 pF at typical and 30.4 pF at the low MIM corner
XChold VRES VFL sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=19

* reference stack, own n-wells
* A bare diode stack cannot hold the gap at both sink currents over the corners, because
* the 16x current step adds 0.75 V to a 1.5 V process and temperature spread. The stack
* therefore carries a fixed 1.2 nA and VFL follows it, so only the follower sees the boost.
* pfet_01v8_hvt w=2 l=16 at 1.25 nA: 0.83 V fast, 0.93 V typical, 1.00 V slow
XS1 S1 S1 VRES VRES sky130_fd_pr__pfet_01v8_hvt w=2 l=16 ad=1 as=1 pd=5 ps=5
XS2 S2 S2 S1 S1 sky130_fd_pr__pfet_01v8_hvt w=2 l=16 ad=1 as=1 pd=5 ps=5
XS3 S3 S3 S2 S2 sky130_fd_pr__pfet_01v8_hvt w=2 l=16 ad=1 as=1 pd=5 ps=5
* short wide units put the gap in the middle of the 3.8 to 5.3 V window
XS4 S4 S4 S3 S3 sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.9 as=0.9 pd=6.6 ps=6.6
XS5 REF REF S4 S4 sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.9 as=0.9 pd=6.6 ps=6.6
XCref VRES REF sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* follower, isolated p-well at VFL
* gm/ID 16 from the nfet_g5v0d10v5 L=2 table at both ends, Vgs 0.26 V idle at fast to
* 0.67 V boosted at slow
XF VRES REF VFL VFL sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=3 as=3 pd=12 ps=12

* reference leg
* Ten series units of the NB device (gm/ID 23 at 10 nA from the nfet_01v8 L=4 table)
* give 1.1 to 1.2 nA. Impact ionisation in the cascode adds up to 45% at 10 V and 70 C,
* from its drain into the substrate, and neither its width nor its length removes it.
* w=10 keeps the cascode's Vgs 0.05 V under NB at slow, so the units stay saturated
XCR REF NB R10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=1.5 as=1.5 pd=6 ps=6
XR10 R10 NB R9 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XR9 R9 NB R8 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XR8 R8 NB R7 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XR7 R7 NB R6 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XR6 R6 NB R5 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XR5 R5 NB R4 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XR4 R4 NB R3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XR3 R3 NB R2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XR2 R2 NB R1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XR1 R1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3

* idle sink
XCI VFL NB I10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=1.5 as=1.5 pd=6 ps=6
XI10 I10 NB I9 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XI9 I9 NB I8 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XI8 I8 NB I7 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XI7 I7 NB I6 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XI6 I6 NB I5 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XI5 I5 NB I4 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XI4 I4 NB I3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XI3 I3 NB I2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XI2 I2 NB I1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XI1 I1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3

* boost sink, 40 nA while ARMED
* The cascode is also the switch, since ARMED is the only VDD-level node in the block.
XCB VFL ARMED B0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XB1 B0 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XB2 B0 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XB3 B0 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XB4 B0 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3

* wire load
CwVFL VFL VSS 5f
CwVRES VRES VSS 5f
CwNB NB VSS 3f
CwARMED ARMED VSS 3f
.ends
