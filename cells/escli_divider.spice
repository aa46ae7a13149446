* Escli reservoir divider

.subckt escli_divider VRES GATE TAP_HI TAP_LO VSS

* string switch
* a few kohm at 4.5 V of gate drive is nothing against 20 Mohm, and the small gate keeps the level shifter flip cheap
XM1 TOP GATE VRES VRES sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* string, VSS to TOP
* separate units, so each draws its own mismatch
XR1 VSS N1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=136
XR2 N1 TAP_HI VSS sky130_fd_pr__res_xhigh_po w=0.35 l=136
XR3 TAP_HI TAP_LO VSS sky130_fd_pr__res_xhigh_po w=0.35 l=136
XR4 TAP_LO N4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=136
XR5 N4 N5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=136
XR6 N5 N6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=136
XR7 N6 N7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=136
XR8 N7 N8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=136
XR9 N8 N9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=136
XR10 N9 N10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=136
XR11 N10 N11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=136
XR12 N11 N12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=136
XR13 N12 N13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=136
XR14 N13 N14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=136
XR15 N14 N15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=136
XR16 N15 N16 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=136
XR17 N16 N17 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=136
XR18 N17 N18 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=136
XR19 N18 N19 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=136
XR20 N19 TOP VSS sky130_fd_pr__res_xhigh_po w=0.35 l=136

* wire load
CW1 TAP_HI VSS 5f
CW2 TAP_LO VSS 5f
CW3 GATE VSS 3f
.ends
