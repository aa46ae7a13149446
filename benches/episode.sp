Escli episode from the upper to the lower threshold

.include $ROOT/cells/escli_top.spice
.include $ROOT/benches/macro_bench.spice
.include $ROOT/benches/episode_guide.spice

* clock, and power-down released before the first edge
Vclk clk_src 0 pulse(0 {vdd} 20u 5n 5n 50u 100u)
Vpd pd_src 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)

* reservoir and pump
* The pump gives 2.2 uA until ARMED rises so the bench reaches the threshold in a few periods,
* then 220 nA as the harvester would; it is clamped at 10 V.
Cres vres 0 10n
Bpump 0 pump_out i = (v(armed) > {vdd/2} ? 220n : 2.2u) * max(0, min(1, (10.05 - v(vres)) / 0.1))
Vpump pump_out vres 0
Cbuf vbuf 0 100n

Xb vres vbuf clk_src pd_src armed macro_bench

* end of episode
* seen latches once ARMED has risen; the run stops when ARMED falls again.
Gseen 0 seen cur = (v(armed) > {vdd/2} && v(seen) < 1) ? 1u : 0
Cseen seen 0 1p
Bdone done 0 v = (v(seen) > 0.5 && v(armed) < {vdd/2}) ? 1 : 0

.ic v(vres)=8.95 v(vbuf)=1.6 v(seen)=0

* divider string floating at its level
* Between samples both switches are open and the string floats at 0.487 of the reservoir, as
* the previous sample left it (divider bench). The operating point cannot find that level by
* itself, and can land in a false solution of the resistor model at kilovolts.
.ic v(xb.xdut.xdiv.bottom)={0.487*8.95} v(xb.xdut.xdiv.n1)={0.487*8.95}
+ v(xb.xdut.xdiv.string_hi)={0.487*8.95} v(xb.xdut.xdiv.string_lo)={0.487*8.95}
+ v(xb.xdut.xdiv.n4)={0.487*8.95} v(xb.xdut.xdiv.n5)={0.487*8.95}
+ v(xb.xdut.xdiv.n6)={0.487*8.95} v(xb.xdut.xdiv.n7)={0.487*8.95}
+ v(xb.xdut.xdiv.n8)={0.487*8.95} v(xb.xdut.xdiv.n9)={0.487*8.95}
+ v(xb.xdut.xdiv.n10)={0.487*8.95} v(xb.xdut.xdiv.n11)={0.487*8.95}
+ v(xb.xdut.xdiv.n12)={0.487*8.95} v(xb.xdut.xdiv.n13)={0.487*8.95}
+ v(xb.xdut.xdiv.n14)={0.487*8.95} v(xb.xdut.xdiv.n15)={0.487*8.95}
+ v(xb.xdut.xdiv.n16)={0.487*8.95} v(xb.xdut.xdiv.n17)={0.487*8.95}
+ v(xb.xdut.xdiv.n18)={0.487*8.95} v(xb.xdut.xdiv.n19)={0.487*8.95}
+ v(xb.xdut.xdiv.top)={0.487*8.95}

* comparator output latches start reading below, their power-up state
.ic v(xb.xdut.above_hi)=0 v(xb.xdut.below_hi)={vdd} v(xb.xdut.above_lo)=0 v(xb.xdut.below_lo)={vdd}

Xguide 0 step_guide

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vres) v(vbuf) v.xb.vil#branch v(xb.xdut.fire) v(xb.clk) i(vpump) v.xb.vvdd#branch v(xb.xdut.vfl) v(armed) v(done)
save v(xb.xdut.tap_lo) v(xb.xdut.strobe)
stop when v(done) > 0.5
tran 100n 4m 0 1u
let vres = v(vres)
let vbuf = v(vbuf)
let il = i(v.xb.vil)
let fire = v(xb.xdut.fire)
let clk = v(xb.clk)
let ipump = i(vpump)
let ivdd = -i(v.xb.vvdd)
let gap = v(vres) - v(xb.xdut.vfl)
let tap_lo = v(xb.xdut.tap_lo)
let strobe = v(xb.xdut.strobe)
wrdata episode.dat vres vbuf il fire clk ipump ivdd tap_lo strobe
meas tran gap_start_v find gap at=1u
meas tran rail_gap_min_v min gap
meas tran rail_gap_max_v max gap
meas tran peak max il
let peak_ma = peak * 1e3
print rail_gap_min_v rail_gap_max_v peak_ma
.endc
.end
