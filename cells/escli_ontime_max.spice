* Escli maximum on-time

.subckt escli_ontime_max VDD VSS PB VREF START DONE

* start inverter
XM1 STARTB START VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM2 STARTB START VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ramp source
* the switch sits at the sources, so the drains stay on the reset ramp and share no charge with it
* six units of the 1 nA PB2 diode, L=2 to keep the line light (pfet_01v8 L=2 table, gm/ID 19)
XM3_1 RAMP PB SRC VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_2 RAMP PB SRC VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_3 RAMP PB SRC VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_4 RAMP PB SRC VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_5 RAMP PB SRC VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_6 RAMP PB SRC VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 SRC STARTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* kick compensation
* STARTB falls as the leg sources rise, so this overlap takes back the charge they push onto PB
XM22 STARTB PB STARTB VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ramp capacitor and reset
* 5.92 us at tt, 5.40 to 6.32 us over the corners, under the 6.5 us fallback limit
XC1 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
* the gate oxide share runs out of inversion near the top of the ramp at low supply and cold,
* which offsets the MIM corner
XM23 RAMP VDD RAMP VSS sky130_fd_pr__nfet_01v8 w=1.53 l=1.53 ad=0.444 as=0.444 pd=3.64 ps=3.64
* L=0.5 keeps the reset switch's off leakage well under the nanoamp ramp at fast and hot
XM5 RAMP STARTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* comparator bias
* 2 nA into a narrow diode, ten times that in the tail
XM6_1 NBL PB BSRC VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6_2 NBL PB BSRC VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7 BSRC STARTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM8 NBL NBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* START lifts NBL close to its operating point at once, because the nanoamp leg alone
* would need microseconds to charge the mirror gates
XC2 START NBL sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* input pair and mirror load
* gm/ID 24 at 10 nA/um (nfet_01v8 L=0.5 table)
XM9 TAIL NBL VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
XM10 FOLD VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11 FIRST RAMP TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 FOLD FOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 FIRST FOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* FIRST is held high in reset, so the second stage cannot glitch DONE as the bias wakes up
XM14 FIRST START VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second stage
XM15 SECOND FIRST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM16 SECOND NBL VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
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
