* Escli on-time generator

.subckt escli_ontime VDD VSS PB VREF START DONE

* start inverter
XM1 STARTB START VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM2 STARTB START VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ramp source
* seven units of the PB diode at 10 nA each, w=4 l=16 for 2% matching per unit
XM3_1 SRC PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3_2 SRC PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3_3 SRC PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3_4 SRC PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3_5 SRC PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3_6 SRC PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3_7 SRC PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the pull-up returns the legs' channel charge in nanoseconds when START falls,
* so it comes back as fast as the compensation below gives it up
XM24 SRC START VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4 RAMP STARTB SRC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* kick compensation
* The legs give up part of their channel charge to PB as they leave triode, about 20 mV
* on PB. This device of the same kind gains a channel as START rises, 0.35 unit per leg.
XM22 START PB START VDD sky130_fd_pr__pfet_01v8 w=12.6 l=16 ad=3.65 as=3.65 pd=25.78 ps=25.78

* ramp capacitor and reset
* 4.12 us at tt, 3.78 to 4.47 us over the corners
XC1 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=9.25 l=9.25
* the gate oxide share runs out of inversion near the top of the ramp at low supply and cold,
* which offsets the MIM corner
XM23 RAMP VDD RAMP VSS sky130_fd_pr__nfet_01v8 w=5.05 l=5.05 ad=1.464 as=1.464 pd=10.68 ps=10.68
XM5 RAMP STARTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* comparator bias
* 20 nA into the local diode, 25 times that in the tail for about 120 ns of delay
XM6_1 BSRC PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6_2 BSRC PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull-up as for the ramp legs
XM25 BSRC START VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM7 NBL STARTB BSRC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM8 NBL NBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair and mirror load
* gm/ID 22 at 62 nA/um (nfet_01v8 L=0.5 table)
XM9 TAIL NBL VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM10 FOLD VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11 FIRST RAMP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12 FOLD FOLD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM13 FIRST FOLD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* FIRST is held high in reset, so the second stage cannot glitch DONE as the bias wakes up
XM14 FIRST START VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second stage
XM15 SECOND FIRST VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM16 SECOND NBL VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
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
