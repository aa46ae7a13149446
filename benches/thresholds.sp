Escli reservoir thresholds by bisection

* Each trial is a fresh 3 us transient after `alter` of the reservoir source. We never
* `reset`, because that parses the netlist again and would draw new mismatch every trial.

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
Xls_div vdd 0 vres vfl sample tie_low div_gate rail_ok vres escli_level_shifter
Xdiv vres div_gate tap_hi tap_lo 0 escli_divider
Xwin vdd 0 pb vref sample win_done escli_window
Xstrobe win_done 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
Xref_hi vref ref_hi 0 escli_refnet units=1.8
Xref_lo vref ref_lo 0 escli_refnet units=2.55
Xcmp_hi vdd 0 tap_hi ref_hi strobe above_hi below_hi decided_hi escli_comparator
Xcmp_lo vdd 0 tap_lo ref_lo strobe above_lo below_lo decided_lo escli_comparator
Xdecided decided_hi decided_lo 0 0 vdd vdd decided sky130_fd_sc_hd__and2_1
Cdecided decided 0 5f

* KLU took a divider node to 1e155 V in a Newton step in some mismatch samples, which
* overflowed the resistor model's expression, so this bench keeps the Sparse solver.
.options sparse

* divider string discharged, as it is with its switch off
* The operating point otherwise can land in a false solution of the resistor model with the
* string at kilovolts, which then never moves.
.ic v(tap_hi)=0 v(tap_lo)=0 v(xdiv.n1)=0 v(xdiv.n4)=0 v(xdiv.n5)=0 v(xdiv.n6)=0 v(xdiv.n7)=0
+ v(xdiv.n8)=0 v(xdiv.n9)=0 v(xdiv.n10)=0 v(xdiv.n11)=0 v(xdiv.n12)=0 v(xdiv.n13)=0
+ v(xdiv.n14)=0 v(xdiv.n15)=0 v(xdiv.n16)=0 v(xdiv.n17)=0 v(xdiv.n18)=0 v(xdiv.n19)=0
+ v(xdiv.top)=0

* comparator output latches start reading below, their power-up state
.ic v(above_hi)=0 v(below_hi)={vdd} v(above_lo)=0 v(below_lo)={vdd}

.control
set num_threads=1
save v(above_hi) v(above_lo) v(tap_hi) v(strobe) v(sample) v(vdd)

* Each search spans its 5% band widened by half, so a threshold outside the band still
* brackets; five trials resolve 44 mV, a midpoint error of 0.25% of 9 V at most.
* A trial reads the latch 100 ns after its own STROBE. A trial without STROBE stops the
* run with an error, because a latch that never fired still shows its reset state.
let trials = 5
let upper_level = vector(trials)
let upper_out = vector(trials)
let lower_level = vector(trials)
let lower_out = vector(trials)
let kept = vector(3)

* upper threshold
let low = 8.3
let high = 9.7
let k = 0
while k < trials
  let level = (low + high) / 2
  alter vres dc = $&level
  tran 5n 3u 0 100n
  meas tran supply find v(vdd) at=100n
  let half = supply / 2
  set mid = "$&half"
  let strobe_at = -1
  meas tran strobe_at when v(strobe)=$mid rise=1
  if strobe_at < 0
    let stop_run = no_strobe_in_this_trial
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
    let kept[0] = tap
    let kept[1] = (strobe_at - window_start) * 1e6
  end
  if out > supply / 2
    let high = level
  else
    let low = level
  end
  let k = k + 1
end

* lower threshold
let low = 5.4
let high = 6.6
let k = 0
while k < trials
  let level = (low + high) / 2
  alter vres dc = $&level
  tran 5n 3u 0 100n
  meas tran supply find v(vdd) at=100n
  let half = supply / 2
  set mid = "$&half"
  let strobe_at = -1
  meas tran strobe_at when v(strobe)=$mid rise=1
  if strobe_at < 0
    let stop_run = no_strobe_in_this_trial
  end
  let when = strobe_at + 100n
  set read = "$&when"
  meas tran out find v(above_lo) at=$read
  let lower_level[k] = level
  let lower_out[k] = out
  if out > supply / 2
    let high = level
  else
    let low = level
  end
  let k = k + 1
end

* repeatability
* The first 9 V trial is run again; with mismatch it must see the same tap.
alter vres dc = 9
tran 5n 3u 0 100n
meas tran supply find v(vdd) at=100n
let half = supply / 2
set mid = "$&half"
let strobe_at = -1
meas tran strobe_at when v(strobe)=$mid rise=1
if strobe_at < 0
  let stop_run = no_strobe_in_this_trial
end
let when = strobe_at - 5n
set read = "$&when"
meas tran tap find v(tap_hi) at=$read
let kept[2] = tap

setplot const
let window_us = kept[1]
let repeat_tap_uv = abs(kept[2] - kept[0]) * 1e6
print window_us repeat_tap_uv
print upper_level upper_out > upper_trials.txt
print lower_level lower_out > lower_trials.txt
.endc
.end
