* Escli power-on reset

.subckt escli_por VDD VSS RESET

* reference stack
* Body effect starves the upper four diodes, so the current grows only about fourfold from
* 1.3 to 1.98 V and rises with temperature like a subthreshold current. At w=64 it is about
* 2 pA at ss and 0 C, where ngspice's gmin of 1 pA/V per junction still moves the release by
* 16 mV; wider stacks draw more than 5 nA at ff and 70 C.
XR1 VDD VDD R3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XR2 R3 R3 R2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XR3 R2 R2 R1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XR4 R1 R1 N1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XR5 N1 N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pull-down, mirrors of the bottom diode
* XSW drops XMB once RESET falls, so the reset re-asserts 80 to 95 mV under its release. XSW
* sits on SENSE's side, so XMB's drain does not load SENSE after the release.
XMA SENSE N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMB M N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSW SENSE RESET M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-up, VDD halved across a diode
* XD and XU each take half of VDD, so the pull-up grows e-fold per 70 mV of VDD against the
* nearly flat pull-down, and the reset releases at twice the hvt Vsg at the mirrored current.
* That Vsg falls with temperature about as fast as the rising reference lifts it, which holds
* the release within 20 mV over tt, ss and ff from 0 to 70 C. XU sits in its own n-well at S.
XD S S VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU SENSE VSS S S sky130_fd_pr__pfet_01v8_hvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output, RESET high while VDD is under the release level
* Once released, SENSE stops a diode under VDD, so the inverter's PMOS is hvt to keep its draw
* low. That PMOS is slow under 1 V, and the MIM unit holds RESET up while VDD rises.
XIP RESET SENSE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN RESET SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCR RESET VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* wire load
CW1 SENSE VSS 2f
.ends
