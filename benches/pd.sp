Escli power-down with the reservoir at 10 V and the clock running

.include $ROOT/cells/escli_top.spice
.include $ROOT/benches/macro_bench.spice

Vclk clk_src 0 pulse(0 {vdd} 20u 5n 5n 50u 100u)
Vpd pd_src 0 {vdd}

Vres vres_src 0 10
Rres vres_src vres 1k
Cres vres 0 10n

* buffer held at 1.6 V, so the inductor current is the current through LX and nothing rings
Vbuf vbuf 0 1.6

Xb vres vbuf clk_src pd_src armed macro_bench

* divider string floating at its level
* Power-down leaves the string floating where the last sample left it, 0.487 of the reservoir
* (divider bench). The operating point cannot find that level by itself, and can land in a
* false solution of the resistor model at kilovolts.
.ic v(xb.xdut.xdiv.bottom)={0.487*10} v(xb.xdut.xdiv.n1)={0.487*10}
+ v(xb.xdut.xdiv.string_hi)={0.487*10} v(xb.xdut.xdiv.string_lo)={0.487*10}
+ v(xb.xdut.xdiv.n4)={0.487*10} v(xb.xdut.xdiv.n5)={0.487*10} v(xb.xdut.xdiv.n6)={0.487*10}
+ v(xb.xdut.xdiv.n7)={0.487*10} v(xb.xdut.xdiv.n8)={0.487*10} v(xb.xdut.xdiv.n9)={0.487*10}
+ v(xb.xdut.xdiv.n10)={0.487*10} v(xb.xdut.xdiv.n11)={0.487*10}
+ v(xb.xdut.xdiv.n12)={0.487*10} v(xb.xdut.xdiv.n13)={0.487*10}
+ v(xb.xdut.xdiv.n14)={0.487*10} v(xb.xdut.xdiv.n15)={0.487*10}
+ v(xb.xdut.xdiv.n16)={0.487*10} v(xb.xdut.xdiv.n17)={0.487*10}
+ v(xb.xdut.xdiv.n18)={0.487*10} v(xb.xdut.xdiv.n19)={0.487*10}
+ v(xb.xdut.xdiv.top)={0.487*10}

* comparator output latches start reading below, their power-up state
.ic v(xb.xdut.above_hi)=0 v(xb.xdut.below_hi)={vdd} v(xb.xdut.above_lo)=0 v(xb.xdut.below_lo)={vdd}

.control
set num_threads=1
save i(vres) v.xb.vvdd#branch v.xb.vil#branch i(vbuf) v(xb.xdut.switch_gate) v(vres) v(xb.xdut.vfl)
tran 100n 320u 0 1u

* supply currents over two whole periods after the first edge
meas tran ires avg i(vres) from=120u to=320u
meas tran ivdd avg i(v.xb.vvdd) from=120u to=320u
let ires_na = -ires * 1e9
let ivdd_na = -ivdd * 1e9

* current through LX from the start, and the buffer's leakage into LX at the end
let il = i(v.xb.vil)
let il_abs = abs(il)
meas tran il_peak max il_abs
meas tran lx_charge integ il
meas tran ibuf find i(vbuf) at=319u
let switch_peak_ua = il_peak * 1e6
let lx_charge_pc = lx_charge * 1e12
let buffer_leak_na = -ibuf * 1e9

let gap = v(vres) - v(xb.xdut.vfl)
meas tran pd_gap_v find gap at=319u
meas tran gate_min_v min v(xb.xdut.switch_gate)
print ires_na ivdd_na switch_peak_ua lx_charge_pc buffer_leak_na
.endc
.end
