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

.ic v(vres)=10 v(vbuf)=1.6

* At the project's xmu of 0.45 the run at slow crept in 30 fs steps from the first FIRE edge
* at 322.5 us, with the body nodes of the kit cells driving ARMED and of the lower latch
* ringing point by point, and did not end within an hour. xmu 0.4 damps that ringing about
* twice as fast per step, and the run ends in about 2.3 CPU-min.
.options xmu=0.4

* divider string discharged, as after a cold start
* A string held through a long power-down may have leaked anywhere, and a cold one sits at 0 V,
* the start furthest from its level. The preset sample after HOLD clears must bring it to its
* level before the first sample that counts. With both switches open the operating point can
* also land in a false solution of the resistor model at kilovolts.
.ic v(xb.xdut.xdiv.bottom)=0 v(xb.xdut.xdiv.n1)=0 v(xb.xdut.xdiv.string_hi)=0
+ v(xb.xdut.xdiv.string_lo)=0 v(xb.xdut.xdiv.n4)=0 v(xb.xdut.xdiv.n5)=0 v(xb.xdut.xdiv.n6)=0
+ v(xb.xdut.xdiv.n7)=0 v(xb.xdut.xdiv.n8)=0 v(xb.xdut.xdiv.n9)=0 v(xb.xdut.xdiv.n10)=0
+ v(xb.xdut.xdiv.n11)=0 v(xb.xdut.xdiv.n12)=0 v(xb.xdut.xdiv.n13)=0 v(xb.xdut.xdiv.n14)=0
+ v(xb.xdut.xdiv.n15)=0 v(xb.xdut.xdiv.n16)=0 v(xb.xdut.xdiv.n17)=0 v(xb.xdut.xdiv.n18)=0
+ v(xb.xdut.xdiv.n19)=0 v(xb.xdut.xdiv.top)=0

* comparator output latches start reading below, their power-up state
.ic v(xb.xdut.above_hi)=0 v(xb.xdut.below_hi)={vdd} v(xb.xdut.above_lo)=0 v(xb.xdut.below_lo)={vdd}

Xguide 0 step_guide

.control
set num_threads=1
* Every node is kept, because the post script reads the terminals of every 5 V device.
tran 100n 450u 0 1u
write wake.raw
meas tran peak max i(v.xb.vil)
let peak_ma = peak * 1e3
let gap = v(vres) - v(xb.xdut.vfl)
meas tran gap_start_v find gap at=1u

* release, in clock edges from the first rise after PD falls (that rise is edge 1)
meas tran vsup find v(xb.vdd) at=1u
let level = vsup / 2
set mid = "$&level"
meas tran pd_fall when v(xb.pd)=$mid fall=1
meas tran hold_release when v(xb.xdut.hold)=$mid fall=1
let level = pd_fall
set after = "$&level"
meas tran first_rise when v(xb.clk)=$mid rise=1 from=$after
let release_edge = floor((hold_release - first_rise) / 50u + 0.5) + 1
print peak_ma release_edge
.endc
.end
