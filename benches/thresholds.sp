Escli reservoir thresholds by bisection

* Each trial is a fresh transient after `alter` of the reservoir source and `reset`, which
* takes the string's starting level into the .ic below. signoff keeps a run's mismatch across
* `reset`, and the repeated 9 V trial at the end checks that it does.

* supplies
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 1
Cvdd vdd 0 100p
Vbench vbench 0 {vdd}

* sample from the bench, hold and boost low by a tie cell
Vsample sample_src 0 pwl(0 0 100n 0 105n {vdd})
Xsample sample_src 0 0 vbench vbench sample sky130_fd_sc_hd__buf_2
Xtie 0 0 vdd vdd tie_high tie_low sky130_fd_sc_hd__conb_1

* reference and bias
Vref vref_src 0 0.9
Rref vref_src vref 10k
Ibias vbench ibias 10n
Cibias ibias 0 1p

* reservoir
Vres vres_src 0 dc 9
Rres vres_src vres 100
Cres vres 0 10n

* sensing path as in the macro
Xbias vdd 0 ibias tie_low nb pb pb2 escli_bias
Xrail vres vfl nb tie_low 0 rail_ok escli_rail
Xls_div vdd 0 vres vfl sample tie_low div_gate rail_ok escli_sample_shifter
Xdiv vdd vres div_gate sample tap_hi tap_lo 0 escli_divider
Xwin vdd 0 pb vref sample win_done escli_window
Xstrobe win_done 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
Xref_hi vdd vref ref_hi 0 escli_refnet units=1.8
Xref_lo vdd vref ref_lo 0 escli_refnet units=2.55
Xcmp_hi vdd 0 tap_hi ref_hi strobe above_hi below_hi decided_hi escli_comparator
Xcmp_lo vdd 0 tap_lo ref_lo strobe above_lo below_lo decided_lo escli_comparator
Xdecided decided_hi decided_lo 0 0 vdd vdd decided sky130_fd_sc_hd__and2_1
Cdecided decided 0 5f

* KLU took a divider node to 1e155 V in a Newton step in some mismatch samples, which
* overflowed the resistor model's expression, so this bench keeps the Sparse solver.
.options sparse

* The project's chgtol of 1e-15 is for the kit flops, and this bench has none. At ngspice's
* default of 1e-14 the latches' and shifter's edges take a third fewer points, and bisections
* to 1.4 mV at tt end in the same brackets. At 3e-14 the lower latch read a 6 V trial wrong.
.options chgtol=1e-14

* divider string floating at its level
* Between samples both switches are open and every string node settles to one voltage, a
* fixed share of the reservoir that the previous sample left (0.487 at 9 V in the divider
* bench, where the string floats from a settled sample by itself). The reservoir moves by
* about 2 mV a period while the pump charges it, so a trial starts there at its own level.
* Without the .ic the operating point of a string with both switches open can also land in a
* false solution of the resistor model at kilovolts. The guards leave the taps to the
* operating point.
.param float_level = {0.487*9}
.ic v(xdiv.bottom)={float_level} v(xdiv.n1)={float_level} v(xdiv.string_hi)={float_level}
+ v(xdiv.string_lo)={float_level} v(xdiv.n4)={float_level} v(xdiv.n5)={float_level}
+ v(xdiv.n6)={float_level} v(xdiv.n7)={float_level} v(xdiv.n8)={float_level}
+ v(xdiv.n9)={float_level} v(xdiv.n10)={float_level} v(xdiv.n11)={float_level}
+ v(xdiv.n12)={float_level} v(xdiv.n13)={float_level} v(xdiv.n14)={float_level}
+ v(xdiv.n15)={float_level} v(xdiv.n16)={float_level} v(xdiv.n17)={float_level}
+ v(xdiv.n18)={float_level} v(xdiv.n19)={float_level} v(xdiv.top)={float_level}

* comparator output latches start reading below, their power-up state
.ic v(above_hi)=0 v(below_hi)={vdd} v(above_lo)=0 v(below_lo)={vdd}

.csparam mismatch = {MC_MM_SWITCH}

.control
set num_threads=1
save v(above_hi) v(above_lo) v(tap_hi) v(tap_lo) v(strobe) v(sample) v(vdd) v(xdiv.n10)

* searches
* The nominal run spans each 5% band widened by half, so a threshold outside the band still
* brackets; five trials resolve 44 mV upper and 38 mV lower, a midpoint error of 0.25% of
* 9 V at most. Its first trials, at 9 V and 6 V, run on for 4 us to give the taps' final
* values, and their shares at the strobe are the settled figures.
* A mismatch sample searches 8.5625 to 9.2625 V and 5.7 to 6.3 V in four trials each, on the
* same grid and at the same resolution. That spans each corner's nominal threshold by at least
* 3% either way, against a spread of about 0.2 V at three sigma. A sample whose threshold falls
* outside stops the run with an error. Its first trial runs on for 1 us, so that a late STROBE
* still falls inside it.
if mismatch = 0
  let trials_upper = 5
  let upper_from = 8.3
  let upper_to = 9.7
  let trials_lower = 5
  let lower_from = 5.4
  let lower_to = 6.6
  let first_extra = 4e-6
else
  let trials_upper = 4
  let upper_from = 8.5625
  let upper_to = 9.2625
  let trials_lower = 4
  let lower_from = 5.7
  let lower_to = 6.3
  let first_extra = 1e-6
end

* A trial reads the latch 100 ns after its own STROBE and stops 10 ns later, so the first
* trial runs to the longest window and sets the stop of the others. A trial without STROBE
* by then stops the run with an error, because a latch that never fired still shows its
* reset state.
let share = 0.487
let upper_level = vector(trials_upper)
let upper_out = vector(trials_upper)
let lower_level = vector(trials_lower)
let lower_out = vector(trials_lower)
let kept = vector(6)
let stop_at = 2.85e-6
let settle_end = stop_at + first_extra
let first_level = 0
let first_strobe = 0
let trial_end = 0

* upper threshold
let low = upper_from
let high = upper_to
let k = 0
while k < trials_upper
  let level = (low + high) / 2
  let start = level * share
  alterparam float_level = $&start
  reset
  alter vres dc = $&level
  if k = 0
    let trial_end = settle_end
    let first_level = level
  else
    let trial_end = stop_at
  end
  tran 5n $&trial_end 0 20n
  meas tran supply find v(vdd) at=100n
  let half = supply / 2
  set mid = "$&half"
  let strobe_at = -1
  meas tran strobe_at when v(strobe)=$mid rise=1
  if strobe_at < 0
    let stop_run = no_strobe_in_this_trial
  end
  if strobe_at > trial_end - 100n
    let stop_run = strobe_too_late_for_this_trial
  end
  let when = strobe_at + 100n
  set read = "$&when"
  meas tran out find v(above_hi) at=$read
  let upper_level[k] = level
  let upper_out[k] = out
  if k = 0
    let when = strobe_at - 5n
    set read = "$&when"
    meas tran tap find v(tap_hi) at=$read
    meas tran window_start when v(sample)=$mid rise=1
    meas tran float_start find v(xdiv.n10) at=100n
    let kept[0] = tap
    let kept[1] = (strobe_at - window_start) * 1e6
    let kept[5] = float_start / level
    if mismatch = 0
      meas tran tap_final find v(tap_hi) at=$&settle_end
      let kept[3] = tap / tap_final * 100
    end
    let first_strobe = strobe_at
    let stop_at = strobe_at + 110n
  end
  if out > supply / 2
    let high = level
  else
    let low = level
  end
  let k = k + 1
end
if low = upper_from
  let stop_run = upper_threshold_not_inside_the_search
end
if high = upper_to
  let stop_run = upper_threshold_not_inside_the_search
end

* lower threshold
let low = lower_from
let high = lower_to
let k = 0
while k < trials_lower
  let level = (low + high) / 2
  let start = level * share
  alterparam float_level = $&start
  reset
  alter vres dc = $&level
  if k = 0
    let trial_end = settle_end
  else
    let trial_end = stop_at
  end
  tran 5n $&trial_end 0 20n
  meas tran supply find v(vdd) at=100n
  let half = supply / 2
  set mid = "$&half"
  let strobe_at = -1
  meas tran strobe_at when v(strobe)=$mid rise=1
  if strobe_at < 0
    let stop_run = no_strobe_in_this_trial
  end
  if strobe_at > trial_end - 100n
    let stop_run = strobe_too_late_for_this_trial
  end
  let when = strobe_at + 100n
  set read = "$&when"
  meas tran out find v(above_lo) at=$read
  let lower_level[k] = level
  let lower_out[k] = out
  if k = 0
    if mismatch = 0
      let when = strobe_at - 5n
      set read = "$&when"
      meas tran tap find v(tap_lo) at=$read
      meas tran tap_final find v(tap_lo) at=$&settle_end
      let kept[4] = tap / tap_final * 100
    end
  end
  if out > supply / 2
    let high = level
  else
    let low = level
  end
  let k = k + 1
end
if low = lower_from
  let stop_run = lower_threshold_not_inside_the_search
end
if high = lower_to
  let stop_run = lower_threshold_not_inside_the_search
end

* repeatability
* The first upper trial is run again to the other trials' stop; with mismatch it must see the
* same tap. Its steps up to the read are those of the first trial, so the tap repeats exactly
* unless mismatch is drawn again, which moves it by millivolts. A stop just before STROBE
* changed the steps and moved the tap by up to 2.6 uV (fast sample 9).
let start = first_level * share
alterparam float_level = $&start
reset
alter vres dc = $&first_level
tran 5n $&stop_at 0 20n
let when = first_strobe - 5n
set read = "$&when"
meas tran tap find v(tap_hi) at=$read
let kept[2] = tap
if mismatch = 1
  if abs(kept[2] - kept[0]) > 1e-6
    let stop_run = mismatch_drawn_again
  end
end

setplot const
let window_us = kept[1]
let repeat_tap_uv = abs(kept[2] - kept[0]) * 1e6
let float_start_share = kept[5]
print window_us repeat_tap_uv float_start_share
if mismatch = 0
  let tap_hi_settled_pct = kept[3]
  let tap_lo_settled_pct = kept[4]
  print tap_hi_settled_pct tap_lo_settled_pct
end
print upper_level upper_out > upper_trials.txt
print lower_level lower_out > lower_trials.txt
.endc
.end
