* Escli sequencer supply header

.subckt escli_header VDD VDDL PD

* header switch
* hvt leaks under 0.1 nA at fast and 70 C, and w=40 holds the drop under 100 mV when 40 cells switch at once
XM1 VDDL PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* local reservoir
* the clock edge's burst comes from this capacitor, so the switch only tops it up
XC1 VDDL VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire load
CW1 VDDL VDD 10f
CW2 PD VDD 3f
.ends
