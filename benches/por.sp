Escli power-on reset alone, release and re-assert levels and start-up from 0 V

* Each copy drives the input of the or2 that makes PD_INT in the macro, with PD low.

* VDD swept up at DC
Vsweep sweep 0 1.8
Xswept sweep 0 reset_swept escli_por
Xload_swept 0 reset_swept 0 0 sweep sweep pd_int_swept sky130_fd_sc_hd__or2_1

* VDD rising from 0 V in 100 us
Vramp ramp_src 0 pwl(0 0 100u {vdd})
Rramp ramp_src ramp 1
Xramped ramp 0 reset_ramped escli_por
Xload_ramped 0 reset_ramped 0 0 ramp ramp pd_int_ramped sky130_fd_sc_hd__or2_1

* VDD falling from 1.45 to 1.15 V in 100 ms, after 1 ms at 1.8 V
* At 0 C the reset's nodes move on picoamps, and a faster fall reads the re-assert low.
Vfall fall_src 0 pwl(0 0 100u 1.8 1m 1.8 2m 1.45 102m 1.15)
Rfall fall_src fall 1
Xfall fall 0 reset_fall escli_por
Xload_fall 0 reset_fall 0 0 fall fall pd_int_fall sky130_fd_sc_hd__or2_1

* VDD rising from 0 V in 1 ms to the lowest supply and held there
Vlow low_src 0 pwl(0 0 1m 1.62)
Rlow low_src low 1
Xlow low 0 reset_low escli_por
Xload_low 0 reset_low 0 0 low low pd_int_low sky130_fd_sc_hd__or2_1

.control
set num_threads=1

* release on the way up, at 20 mV steps to 1.28 V and 2 mV steps from 1.3 to 1.66 V
* In its HSPICE mode ngspice solves each point of a DC sweep afresh, at about 12 ms a point.
dc Vsweep 0.7 1.28 0.02
let margin = v(reset_swept) - v(sweep) / 2
let coarse_margin = vecmin(margin + 10 * (v(sweep) lt 0.8) + 10 * (v(sweep) gt 1.2))
let coarse_top = vecmax(v(sweep) * (margin gt 0)) + 0.02
set coarse_margin = "$&coarse_margin"
set coarse_top = "$&coarse_top"
dc Vsweep 1.3 1.66 0.002
let margin = v(reset_swept) - v(sweep) / 2
let release_v = vecmax(v(sweep) * (margin gt 0)) + 0.002
if release_v < 1.3
  let release_v = $coarse_top
end
let held_low = vecmin(margin + 10 * (v(sweep) gt (release_v - 0.1)))
if $coarse_margin < held_low
  let held_low = $coarse_margin
end
print release_v held_low
dc Vsweep 1.98 1.98 0.01
let draw_na = -i(vsweep) * 1e9
print draw_na

* re-assert on the slow fall; ngspice's HSPICE mode solves each point of a DC sweep afresh,
* so a sweep down does not stay on the released branch
* A copy still held at 1.8 V prints 0, and one not re-asserted by 1.15 V prints 1.
tran 20u 102m 0 50u
meas tran reset_at_top find v(reset_fall) at=1.9m
let down_held = (v(reset_fall) gt (v(fall) / 2)) * (time gt 2m)
let t_reassert = vecmin(time + 1 * (down_held lt 0.5))
let reassert_v = 1
if t_reassert < 0.5
  meas tran reassert_v find v(fall) at=t_reassert
end
if reset_at_top > 0.9
  let reassert_v = 0
end
print reassert_v

tran 1u 3m 0 2u
let vsup = v(ramp)
let released = (v(reset_ramped) lt (vsup / 2)) * (vsup gt 0.8)
let t_release = vecmin(time + 1 * (released lt 0.5))
let release_ramp_us = t_release * 1e6
let held_ramp = vecmin(v(reset_ramped) - vsup / 2 + 10 * (vsup lt 0.8) + 10 * (time gt (t_release - 5u)))
print release_ramp_us held_ramp

* A copy that has not released by the end of the run prints 99999.
let vsup = v(low)
let released = (v(reset_low) lt (vsup / 2)) * (vsup gt 0.8)
let t_release = vecmin(time + 1 * (released lt 0.5))
let release_at_min_us = (t_release - 1m) * 1e6
if t_release > 0.5
  let release_at_min_us = 99999
end
print release_at_min_us
.endc
.end
