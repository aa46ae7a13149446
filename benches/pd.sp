Escli power-down with the reservoir at 10 V and the clock running

.include $ROOT/cells/escli_top.spice
.include $ROOT/benches/macro_bench.spice

Vclk clk_src 0 pulse(0 {vdd} 20u 5n 5n 50u 100u)
Vpd pd_src 0 {vdd}

Vres vres_src 0 10
Rres vres_src vres 1k
Cres vres 0 10n
Cbuf vbuf 0 100n

Xb vres vbuf clk_src pd_src armed macro_bench

* rail at its steady state
.ic v(vbuf)=1.6 v(xb.xdut.vfl)=5.45


.control
set num_threads=1
save i(vres) v.xb.vvdd#branch v.xb.vil#branch v(xb.xdut.switch_gate) v(vres)
tran 100n 320u 0 1u
* two whole periods after the first edge has passed
meas tran ires avg i(vres) from=120u to=320u
meas tran ivdd avg i(v.xb.vvdd) from=120u to=320u
let ires_na = -ires * 1e9
let ivdd_na = -ivdd * 1e9
let il_abs = abs(i(v.xb.vil))
* The first 10 us hold the operating point's hand-over to the transient.
meas tran il_peak max il_abs from=10u to=320u
let switch_peak_ua = il_peak * 1e6
meas tran gate_min_v min v(xb.xdut.switch_gate)
print ires_na ivdd_na switch_peak_ua
.endc
.end
