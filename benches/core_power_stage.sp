Escli power stage alone, one shot from 9 V into the buffer at 1.6 V

* reservoir at 9 V and VFL held 4.5 V under it
Vres vres_src 0 9
Rres vres_src vres 1
Cres vres 0 10n
Vfl vfl_src 0 4.5
Rfl vfl_src vfl 1
Cfl vfl 0 30p

* the rail's RAIL_OK tap, two diode drops under the reservoir, a high-impedance node
Vok ok_src 0 7.1
Rok ok_src rail_ok 1meg

* gate input, from the reservoir down to VFL for 4.1 us
* 2 kohm stands for the level shifter's output inverter.
Vgate gate_src 0 pwl(0 9 2u 9 2.005u 4.5 6.1u 4.5 6.105u 9)
Rgate gate_src gate 2k

Xdut vres vfl gate lx 0 rail_ok escli_power_stage

* inductor and buffer, held by a source so no ring starts at the operating point
Lout lx lxr 15m
Rout lxr buf 60
Vbuf buf 0 1.6

.control
set num_threads=1
save vres vfl gate lx i(lout)
tran 2n 12u 0 5n

* peak and switch resistance at the peak
let il = i(lout)
meas tran ipk max il from=1u to=12u
let ilate = ipk*0.99
meas tran tpk when il=ilate rise=1
let drop = v(vres)-v(lx)
meas tran vpk find drop at=tpk
let ps_peak_ma = ipk*1e3
let ps_ron_ohm = vpk/ilate

* freewheel and the drain-source stress on the cascode and switch pair
meas tran lxmin min v(lx) from=6.2u to=12u
let ps_freewheel_v = lxmin
let stack = v(vres)-v(lx)
meas tran stackmax max stack from=0 to=12u
let ps_stack_v = stackmax

print ps_peak_ma ps_ron_ohm ps_freewheel_v ps_stack_v
.endc
.end
