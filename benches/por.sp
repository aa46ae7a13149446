Escli power-on reset alone, release and re-assert levels and start-up from 0 V

* Each copy drives the input of the or2 that makes PD_INT in the macro, with PD low.

* VDD swept at DC, up and down
Vsweep sweep 0 1.8
Xswept sweep 0 reset_swept escli_por
Xload_swept 0 reset_swept 0 0 sweep sweep pd_int_swept sky130_fd_sc_hd__or2_1

* VDD rising from 0 V in 100 us
Vramp ramp_src 0 pwl(0 0 100u {vdd})
Rramp ramp_src ramp 1
Xramped ramp 0 reset_ramped escli_por
Xload_ramped 0 reset_ramped 0 0 ramp ramp pd_int_ramped sky130_fd_sc_hd__or2_1

* VDD rising from 0 V in 1 ms to the lowest supply and held there
Vlow low_src 0 pwl(0 0 1m 1.62)
Rlow low_src low 1
Xlow low 0 reset_low escli_por
Xload_low 0 reset_low 0 0 low low pd_int_low sky130_fd_sc_hd__or2_1

.control
set num_threads=1

* release on the way up, at 1 mV steps
dc Vsweep 0 2 0.001
let held = v(reset_swept) gt (v(sweep) / 2)
let release_v = vecmax(v(sweep) * held) + 0.001
let held_low = vecmin(v(reset_swept) - v(sweep) / 2 + 10 * (v(sweep) lt 0.8) + 10 * (v(sweep) gt (release_v - 0.1)))
let supply = -i(vsweep)
meas dc draw_198 find supply at=1.98
let draw_na = draw_198 * 1e9
print release_v held_low draw_na

* re-assert on the way down
dc Vsweep 2 0 -0.001
let held_down = (v(reset_swept) gt (v(sweep) / 2)) * (v(sweep) gt 0.8)
let reassert_v = vecmax(v(sweep) * held_down)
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
