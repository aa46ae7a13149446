* Escli reference network

* units is the tap's source resistance in divider units (1.8 for TAP_HI, 2.55 for TAP_LO).
* One poly run of that length puts about as much of its own capacitance on OUT as the string puts on the tap.
.subckt escli_refnet VREF OUT VSS units=1.8
XR1 VREF OUT VSS sky130_fd_pr__res_xhigh_po w=0.35 l={136*units}

* wire load
CW1 OUT VSS 5f
.ends
