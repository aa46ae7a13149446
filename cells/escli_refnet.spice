* Escli reference network

* units is the tap's source resistance in divider units (1.8 for TAP_HI, 2.55 for TAP_LO).
* One poly run of that length puts about as much of its own capacitance on OUT as the string puts on the tap.
.subckt escli_refnet VDD VREF OUT VSS units=1.8
XR1 VREF END VSS sky130_fd_pr__res_xhigh_po w=0.35 l={136*units}

* sidewall capacitance
* As in the divider, the combined models lack the run's edge term, so half of it goes on each end.
.param edge_c = {(136*units + 4.16 + 0.35)*1e-6*(sw_fox_poly_cap > 1.05 ? 5.59e-11 : (sw_fox_poly_cap < 0.95 ? 4.67e-11 : 5.04e-11))}
CE0 VREF VSS {edge_c}
CE1 END VSS {edge_c}

* guard
* copies of the divider's tap guard and capacitor, so the comparator's kickback meets the same
* load on both inputs
XG1 END VDD OUT VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* wire load
CW1 OUT VSS 5f
.ends
