Escli bias and ramp timers over one sample-to-fire sequence

* supplies and reference
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 1
Vvddb vddb_src 0 {vdd}
Rvddb vddb_src vddb 1
Vbuf vbuf_src 0 {vdd}
Rbuf vbuf_src vbuf 1
Vref vref_src 0 0.9
Rref vref_src vref 10k
Ibias 0 ibias 10n

* logic from the bench through kit buffers on their own supply
* HOLD falls at 5 us, SAMPLE is high from 205 us for 2.8 us, FIRE from 208 us for 9 us
* 200 us from HOLD to SAMPLE is the earliest first sample after power-down
Vhold hold_src 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
Vsample sample_src 0 pwl(0 0 205u 0 205.002u {vdd} 207.8u {vdd} 207.802u 0)
Vfire fire_src 0 pwl(0 0 208u 0 208.002u {vdd} 217u {vdd} 217.002u 0)
Xb1 hold_src 0 0 vbuf vbuf hold sky130_fd_sc_hd__buf_2
Xb2 sample_src 0 0 vbuf vbuf sample sky130_fd_sc_hd__buf_2
Xb3 fire_src 0 0 vbuf vbuf fire sky130_fd_sc_hd__buf_2

* blocks
Xbias vddb 0 ibias hold nb pb pb2 escli_bias
Xwin vdd 0 pb vref sample win_done escli_window
Xon vdd 0 pb vref fire ton_done escli_ontime
Xmax vdd 0 pb2 vref fire tmax_done escli_ontime_max

* half-supply level for timing
Rh1 vbuf half 10meg
Rh2 half 0 10meg

* sequencer inputs
Cl1 win_done 0 2f
Cl2 ton_done 0 2f
Cl3 tmax_done 0 2f

.control
set num_threads=1
save i(vvdd) v(half) v(vdd) v(sample) v(fire) v(win_done) v(ton_done) v(tmax_done) v(xon.ramp) v(vref) v(pb) v(pb2) v(nb) i(vvddb)
tran 2n 218u 0 20n
meas tran t_sample when v(sample)=v(half) rise=1
meas tran t_win when v(win_done)=v(half) rise=1
meas tran t_fire when v(fire)=v(half) rise=1
meas tran t_on when v(ton_done)=v(half) rise=1
meas tran t_max when v(tmax_done)=v(half) rise=1
meas tran t_cross when v(xon.ramp)=v(vref) rise=1 from=208u
meas tran vsup find v(vdd) at=200u
meas tran ibias_avg avg i(vvddb) from=160u to=204u
let window_us = (t_win - t_sample)*1e6
let ontime_us = (t_on - t_fire)*1e6
let ontime_max_us = (t_max - t_fire)*1e6
let ramp_delay_ns = (t_on - t_cross)*1e9
let bias_power_nw = -ibias_avg*vsup*1e9
meas tran window_charge integ i(vvdd) from=204.9u to=207.95u
let window_energy_pj = -window_charge*vsup*1e12
print window_us ontime_us ontime_max_us ramp_delay_ns bias_power_nw window_energy_pj
meas tran pb_at_sample find v(pb) at=205u
meas tran pb2_at_fire find v(pb2) at=208u
meas tran pb_min min v(pb) from=205u to=217u
meas tran pb_max max v(pb) from=205u to=217u
.endc
.end
