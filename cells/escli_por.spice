* Escli power-on reset

.subckt escli_por VDD VSS RESET

* bias stack, four thick-oxide diodes
* The whole cell draws 0.15 nA at tt and 3.2 nA at fast and 70 C from 1.98 V.
XB1 VDD VDD N3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2 N3 N3 N2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB3 N2 N2 N1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB4 N1 N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sensing
* XU sees half of VDD and the pull-down a quarter, so XU wins once VDD passes the release
* level. The subthreshold ratio alone would release lowest at slow and 0 C; the diode XD
* in XU's source adds a threshold that rises there, so the release sits at 1.34 V at
* slow and 1.43 V at tt and fast. XD and XU each sit in their own n-well tied to the source.
XD US US VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU SENSE N2 US US sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM SENSE N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hysteresis
* Once released, XH adds a second copy of XU, so a small dip of VDD at the release level
* does not return RESET.
XH H RESET US US sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU2 SENSE N2 H US sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output, RESET high while VDD is under the release level
* SENSE rests near 0.4 VDD at slow and low VDD, and stops a diode under VDD once released,
* so the inverter switches high, on a thick-oxide NMOS against a wide PMOS.
XIP RESET SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN RESET SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire load
CW1 SENSE VSS 2f
.ends
