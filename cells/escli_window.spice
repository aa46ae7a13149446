* Escli window timer

.subckt escli_window VDD VSS PB VREF START DONE

* start inverter
XM1 STARTB START VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM2 STARTB START VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ramp source
* four units of the PB diode at 10 nA each, w=4 l=16 for 2% matching per unit
XM3_1 SRC PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3_2 SRC PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3_3 SRC PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3_4 SRC PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the pull-up returns the legs' channel charge in nanoseconds when START falls,
* so it comes back as fast as the compensation below gives it up
XM24 SRC START VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4 RAMP STARTB SRC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* kick compensation
* The legs give up part of their channel charge to PB as they leave triode, about 20 mV
* on PB. This device of the same kind gains a channel as START rises, 0.35 unit per leg.
XM22 START PB START VDD sky130_fd_pr__pfet_01v8 w=8.4 l=16 ad=2.44 as=2.44 pd=17.38 ps=17.38

* ramp capacitor and reset
* MIM and gate oxide together give 2.35 us at tt, 2.16 to 2.47 us over the corners
XC1 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81
* the gate oxide share runs out of inversion near the top of the ramp at low supply and cold,
* which offsets the MIM corner
XM23 RAMP VDD RAMP VSS sky130_fd_pr__nfet_01v8 w=3.39 l=3.39 ad=0.983 as=0.983 pd=7.36 ps=7.36
XM5 RAMP STARTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* comparator bias
* 20 nA into the local diode, five times that in the tail
XM6_1 BSRC PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6_2 BSRC PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull-up as for the ramp legs
XM25 BSRC START VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM7 NBL STARTB BSRC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM8 NBL NBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair and mirror load
* gm/ID 24 at 12.5 nA/um (nfet_01v8 L=0.5 table)
XM9 TAIL NBL VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM10 FOLD VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11 FIRST RAMP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12 FOLD FOLD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM13 FIRST FOLD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* FIRST is held high in reset, so the second stage cannot glitch DONE as the bias wakes up
XM14 FIRST START VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second stage
XM15 SECOND FIRST VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM16 SECOND NBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.363 as=0.363 pd=3.08 ps=3.08
XM17 SECOND STARTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output
XM18 DONEB SECOND VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM19 DONEB SECOND VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM20 DONE DONEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM21 DONE DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire load
CW1 PB VSS 3f
CW2 VREF VSS 3f
CW3 START VSS 3f
CW4 DONE VSS 3f
.ends
