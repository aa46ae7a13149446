Escli wake from power-down with the reservoir at 10 V

.include $ROOT/cells/escli_top.spice
.include $ROOT/benches/macro_bench.spice
.include $ROOT/benches/step_guide.spice

* clock, and power-down released 1 us after an edge
Vclk clk_src 0 pulse(0 {vdd} 20u 5n 5n 50u 100u)
Vpd pd_src 0 pwl(0 {vdd} 21u {vdd} 21.005u 0)

* reservoir at the pump's 10 V clamp
Cres vres 0 10n
Bpump 0 vres i = 220n * max(0, min(1, (10.05 - v(vres)) / 0.1))
Cbuf vbuf 0 100n

Xb vres vbuf clk_src pd_src armed macro_bench

* rail at its steady state
.ic v(vres)=10 v(vbuf)=1.6 v(xb.xdut.vfl)=5.45

Xguide 0 step_guide

.control
set num_threads=1
* Every node is kept, because the post script reads the terminals of every 5 V device.
tran 100n 450u 0 1u
write wake.raw
meas tran peak max i(v.xb.vil)
let peak_ma = peak * 1e3
print peak_ma
.endc
.end
