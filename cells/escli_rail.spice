* Escli floating rail

.subckt escli_rail VRES VFL NB ARMED VSS RAIL_OK

* hold capacitor, VFL on the top plate
* The metal3 bottom plate carries about 0.3 pF to the substrate, so it goes to VRES and
* VFL sees only the plates. 20 plates give 35.8 pF at typical and 32.0 pF at the low MIM
* corner, scaled from 34 and 30.4 pF for 19.
XChold VFL VRES sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20

* reference stack, own n-wells
* A bare diode stack cannot hold the gap at both sink currents over the corners, because
* the 16x current step adds 0.75 V to a 1.5 V process and temperature spread. The stack
* therefore carries a fixed 1 nA and VFL follows it, so only the follower sees the boost.
* pfet_01v8_hvt w=2 l=16 at 1 nA: 0.83 V fast, 0.93 V typical, 1.00 V slow
XS1 S1 S1 VRES VRES sky130_fd_pr__pfet_01v8_hvt w=2 l=16 ad=1 as=1 pd=5 ps=5
XS2 S2 S2 S1 S1 sky130_fd_pr__pfet_01v8_hvt w=2 l=16 ad=1 as=1 pd=5 ps=5
* RAIL_OK, the third tap, gates the safe-default devices of the shifters and the power
* stage. It sits two short units and a follower's Vgs above a working VFL.
XS3 RAIL_OK RAIL_OK S2 S2 sky130_fd_pr__pfet_01v8_hvt w=2 l=16 ad=1 as=1 pd=5 ps=5
* short wide units put the gap in the middle of the 3.8 to 5.3 V window
XS4 S4 S4 RAIL_OK RAIL_OK sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.9 as=0.9 pd=6.6 ps=6.6
XS5 REF REF S4 S4 sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.9 as=0.9 pd=6.6 ps=6.6
* REF on the top plate as well, so it follows a VRES step without a divider to VSS
XCref REF VRES sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* follower, isolated p-well at VFL
* gm/ID 16 from the nfet_g5v0d10v5 L=2 table at both ends, Vgs 0.26 V idle at fast to
* 0.67 V boosted at slow
XF VRES REF VFL VFL sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=3 as=3 pd=12 ps=12

* start-up sink
* A working rail keeps VFL a follower's Vgs below REF, so XSU sees a negative Vgs and
* draws nothing. While VFL sits above REF, that is while the gap is under the stack's drop
* less one threshold (3.2 V at fast, 3.5 V at typical, 3.7 V at slow), it takes the boost
* units' 40 nA from VFL, plus the cascode's impact-ionisation current at high drain
* voltage. XSUC carries nothing without bias, because an unbiased XSU would open the gap
* by its own threshold, enough to let a latch set and turn the switch on.
XSU SUD REF VFL VFL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSUC SUD NB B0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=1.5 as=1.5 pd=6 ps=6

* reference leg
* Ten series NB units give about 1 nA. Impact ionisation in the cascode adds up to 45%
* at 10 V and 70 C, from its drain into the substrate, and neither its width nor its
* length removes it. w=10 keeps the cascode's Vgs under NB, so the units stay saturated.
XCR REF NB R10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=1.5 as=1.5 pd=6 ps=6
XR10 R10 NB R9 VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR9 R9 NB R8 VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR8 R8 NB R7 VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR7 R7 NB R6 VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR6 R6 NB R5 VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR5 R5 NB R4 VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR4 R4 NB R3 VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR3 R3 NB R2 VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2 R2 NB R1 VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1 R1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* idle sink
* Two series units give about five times the reference leg, so the sink returns the drawn
* divider shifter's charge into VFL every period with the pump's tracking on top. With the
* shifter's brown-out devices, three units fell 0.02 pC a period short at slow.
XCI VFL NB I2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=1.5 as=1.5 pd=6 ps=6
XI2 I2 NB I1 VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI1 I1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* boost sink, 40 nA while ARMED
* The cascode is also the switch, since ARMED is the only VDD-level node in the block.
XCB VFL ARMED B0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XB1 B0 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2 B0 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB3 B0 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB4 B0 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
