Escli idle power with the reservoir at 8.5 V

.include $ROOT/cells/escli_top.spice
.include $ROOT/benches/macro_bench.spice
.include $ROOT/benches/step_guide.spice

* clock, and power-down released before the first edge
Vclk clk_src 0 pulse(0 {vdd} 20u 5n 5n 50u 100u)
Vpd pd_src 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)

* reservoir held at 8.5 V, below the upper threshold, so the macro only samples
Vres vres_src 0 8.5
Rres vres_src vres 1k
Cres vres 0 10n
* buffer held at 1.6 V, so nothing rings in the inductor
Vbuf vbuf 0 1.6

Xb vres vbuf clk_src pd_src armed macro_bench


* divider string floating at its level
* Between samples both switches are open and the string floats at 0.487 of the reservoir, as
* the previous sample left it (divider bench). The operating point cannot find that level by
* itself, and can land in a false solution of the resistor model at kilovolts.
.ic v(xb.xdut.xdiv.bottom)={0.487*8.5} v(xb.xdut.xdiv.n1)={0.487*8.5}
+ v(xb.xdut.xdiv.string_hi)={0.487*8.5} v(xb.xdut.xdiv.string_lo)={0.487*8.5}
+ v(xb.xdut.xdiv.n4)={0.487*8.5} v(xb.xdut.xdiv.n5)={0.487*8.5}
+ v(xb.xdut.xdiv.n6)={0.487*8.5} v(xb.xdut.xdiv.n7)={0.487*8.5}
+ v(xb.xdut.xdiv.n8)={0.487*8.5} v(xb.xdut.xdiv.n9)={0.487*8.5}
+ v(xb.xdut.xdiv.n10)={0.487*8.5} v(xb.xdut.xdiv.n11)={0.487*8.5}
+ v(xb.xdut.xdiv.n12)={0.487*8.5} v(xb.xdut.xdiv.n13)={0.487*8.5}
+ v(xb.xdut.xdiv.n14)={0.487*8.5} v(xb.xdut.xdiv.n15)={0.487*8.5}
+ v(xb.xdut.xdiv.n16)={0.487*8.5} v(xb.xdut.xdiv.n17)={0.487*8.5}
+ v(xb.xdut.xdiv.n18)={0.487*8.5} v(xb.xdut.xdiv.n19)={0.487*8.5}
+ v(xb.xdut.xdiv.top)={0.487*8.5}

* comparator output latches start reading below, their power-up state
.ic v(xb.xdut.above_hi)=0 v(xb.xdut.below_hi)={vdd} v(xb.xdut.above_lo)=0 v(xb.xdut.below_lo)={vdd}

Xguide 0 step_guide

.control
set num_threads=1
save v(vres) v(vres_src) i(vres) v.xb.vvdd#branch v(xb.vdd) v(xb.xdut.vfl) v(xb.xdut.fire) v(xb.xdut.sample)
tran 100n 420u 0 1u
* two whole periods, each with one sample, from the first sample on; the rail's drift
* over longer runs is held by the rail_budget bench
let pres = -v(vres_src) * i(vres)
let pvdd = -v(xb.vdd) * i(v.xb.vvdd)
meas tran eres integ pres from=219u to=419u
meas tran evdd integ pvdd from=219u to=419u
let power_nw = (eres + evdd) / 200u * 1e9
let reservoir_nw = eres / 200u * 1e9
let vdd_nw = evdd / 200u * 1e9

* static draw and energy per sample
* The quiet stretch starts 40 us after the sample, once Cres has refilled through Rres.
meas tran eres_quiet integ pres from=260u to=315u
meas tran evdd_quiet integ pvdd from=260u to=315u
let reservoir_static_nw = eres_quiet / 55u * 1e9
let vdd_static_nw = evdd_quiet / 55u * 1e9
let reservoir_sample_pj = (eres / 2 - eres_quiet * 100 / 55) * 1e12
let vdd_sample_pj = (evdd / 2 - evdd_quiet * 100 / 55) * 1e12
let gap = v(vres) - v(xb.xdut.vfl)
meas tran gap_op_v find gap at=0
meas tran gap_start find gap at=220u
meas tran gap_end find gap at=419u
let rail_drift_mv_per_period = (gap_end - gap_start) / 2 * 1e3
meas tran fire_max_v max v(xb.xdut.fire) from=170u to=419u
meas tran samples_seen_v max v(xb.xdut.sample) from=170u to=419u
print power_nw reservoir_nw vdd_nw rail_drift_mv_per_period
print reservoir_static_nw vdd_static_nw reservoir_sample_pj vdd_sample_pj
.endc
.end
