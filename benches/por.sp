Escli power-on reset alone, release level and start-up from 0 V

* slow sweep for the release level, and VDD rising from 0 V in 100 us
Vsweep sweep 0 1.8
Xswept sweep 0 reset_swept escli_por
Vramp ramp_src 0 pwl(0 0 100u {vdd})
Rramp ramp_src ramp 1
Xramped ramp 0 reset_ramped escli_por
Cload reset_ramped 0 5f

.control
set num_threads=1
dc Vsweep 0 2 0.005
let held = v(reset_swept) gt (v(sweep) / 2)
let release_v = vecmax(v(sweep) * held) + 0.005
let held_low = vecmin(v(reset_swept) - v(sweep) / 2 + 10 * (v(sweep) lt 0.8) + 10 * (v(sweep) gt (release_v - 0.1)))
let supply = -i(vsweep)
meas dc draw_198 find supply at=1.98
let draw_na = draw_198 * 1e9
print release_v held_low draw_na

tran 0.2u 300u
let vsup = v(ramp)
let released = (v(reset_ramped) lt (vsup / 2)) * (vsup gt 1)
let t_release = vecmin(time + 1 * (released lt 0.5))
let release_ramp_us = t_release * 1e6
let held_ramp = vecmin(v(reset_ramped) - vsup / 2 + 10 * (vsup lt 0.8) + 10 * (time gt (t_release - 10u)))
print release_ramp_us held_ramp
.endc
.end
