* Escli reservoir divider

.subckt escli_divider VDD VRES GATE SAMPLE TAP_HI TAP_LO VSS

* top switch
* a few kohm at 4.5 V of gate drive is nothing against 20 Mohm, and the small gate keeps the level shifter flip cheap
XM1 TOP GATE VRES VRES sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bottom switch
* Both ends open between samples, so the string floats at about half the reservoir and the next
* sample excites no slowest mode. The gate is the VDD-level SAMPLE, so the string stops conducting
* as VDD falls even while the shifter holds the top on. The drain then sees the whole reservoir,
* hence the 10.5 V device; 11 kohm at slow and 1.62 V, l=1 for its leakage in the float.
XM2 BOTTOM SAMPLE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* string, BOTTOM to TOP
* separate units, so each draws its own mismatch
XR1 BOTTOM N1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=136
XR2 N1 STRING_HI VSS sky130_fd_pr__res_xhigh_po w=0.35 l=136
XR3 STRING_HI STRING_LO VSS sky130_fd_pr__res_xhigh_po w=0.35 l=136
XR4 STRING_LO N4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=136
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

* sidewall capacitance of the units
* The combined models give each unit only its area term to the substrate (about 4 fF), while
* the kit's own library adds the edge term, 19.4 fF a unit in all. We add the edge term here,
* half a unit's at each end node: the kit's edge length (l + 4.16 + w per side) at 0.0504 fF/um,
* 7.08 fF an end at typical. The kit's res/cap corner files move it to 0.0559 fF/um at high cap
* and 0.0467 at low cap, picked here by the combined set's poly cap corner. Leave these out when
* the cell runs on the kit's own library or on an extracted netlist that has them.
.param edge_c = {(136 + 4.16 + 0.35)*1e-6*(sw_fox_poly_cap > 1.05 ? 5.59e-11 : (sw_fox_poly_cap < 0.95 ? 4.67e-11 : 5.04e-11))}
CE0 BOTTOM VSS {edge_c}
CE1 N1 VSS {2*edge_c}
CE2 STRING_HI VSS {2*edge_c}
CE3 STRING_LO VSS {2*edge_c}
CE4 N4 VSS {2*edge_c}
CE5 N5 VSS {2*edge_c}
CE6 N6 VSS {2*edge_c}
CE7 N7 VSS {2*edge_c}
CE8 N8 VSS {2*edge_c}
CE9 N9 VSS {2*edge_c}
CE10 N10 VSS {2*edge_c}
CE11 N11 VSS {2*edge_c}
CE12 N12 VSS {2*edge_c}
CE13 N13 VSS {2*edge_c}
CE14 N14 VSS {2*edge_c}
CE15 N15 VSS {2*edge_c}
CE16 N16 VSS {2*edge_c}
CE17 N17 VSS {2*edge_c}
CE18 N18 VSS {2*edge_c}
CE19 N19 VSS {2*edge_c}
CE20 TOP VSS {edge_c}

* tap guards
* The floating string holds its taps near half the reservoir, and near the whole reservoir after
* VDD falls with SAMPLE high, which the comparators' 1.8 V input gates cannot take. Each guard's
* gate sits at VDD, so it passes a tap up to about 0.3 V under VDD and holds the comparator
* side there while the string floats higher. A native device, because at slow a tap at 0.95 V
* leaves a g5v0d10v5 NMOS only 0.67 V of gate drive; this one gives about 16 kohm.
XG1 STRING_HI VDD TAP_HI VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2 STRING_LO VDD TAP_LO VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap capacitors
* A tap above the clamp leaves its guard off, and the comparator's precharge then kicks the
* input up by about 0.6 V at slow. 20 fF keeps it near VDD. Each sample moves this charge
* between the input and the string, so it stays small.
XC1 TAP_HI VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC2 TAP_LO VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* wire load
CW1 TAP_HI VSS 5f
CW2 TAP_LO VSS 5f
CW3 GATE VSS 3f
CW4 SAMPLE VSS 3f
.ends
