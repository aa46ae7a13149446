Escli sampling level shifter alone, delay at 10 V with VFL held 4.5 V under it

* supplies
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 1
Cvdd vdd 0 100p
Vres vres_src 0 10
Rres vres_src vres 10
Cres vres 0 1n
Vfl vfl_src 0 5.5
Rfl vfl_src vfl 10
Cfl vfl 0 30p

* the rail's RAIL_OK tap, two diode drops under the reservoir, a high-impedance node
Vok ok_src 0 8.1
Rok ok_src rail_ok 1meg

* logic inputs through kit buffers; IN low from the start sets the latch off
Vin in_src 0 pulse(0 {vdd} 1u 1n 1n 2u 4u)
Xbin in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
Vhold hold_src 0 0
Xbhold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

Xdut vdd 0 vres vfl in hold out rail_ok escli_sample_shifter

* next stage: the power stage's gate buffer input, about 10 fF
Cout out 0 10f

.control
set num_threads=1
save in out vres vfl vdd
tran 1n 9u
let half = v(vdd)[0]/2
let swing = v(out) - (v(vres)+v(vfl))/2
meas tran t_in_r when v(in)=half rise=2
meas tran t_in_f when v(in)=half fall=2
meas tran t_out_f when swing=0 fall=2
meas tran t_out_r when swing=0 rise=2
let delay_fall = t_out_f - t_in_r
let delay_rise = t_out_r - t_in_f
let ls_delay_ns = delay_fall*1e9
if delay_rise > delay_fall
  let ls_delay_ns = delay_rise*1e9
end
print ls_delay_ns
.endc
.end
