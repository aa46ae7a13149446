# Escli shot sequencer constraints (ns)

set period 100000.0

# corner
# flow/slack.tcl sets escli_corner and loads one corner. The flow holds both corners in one
# session, so it takes the fast corner's figures, the shorter DECIDED high time.
set corner fast
if {[info exists ::escli_corner]} {
  set corner $::escli_corner
}

# clocks
# CLK, WIN_DONE and DECIDED each come once a period, so they share the period and their
# waveforms give the order within it. WIN_DONE rises at the shortest window after SAMPLE
# and falls once SAMPLE has fallen. DECIDED rises 5 ns after WIN_DONE, half the comparator's
# decision time at fast (10.6 ns from STROBE in the comparator bench's circuit).
create_clock -name CLK -period $period -waveform {0 50000} [get_ports clk]
create_clock -name WIN_DONE -period $period -waveform {2000 2006} [get_ports win_done]

# DECIDED high time
# DECIDED falls only after its rise has cleared SAMPLE and then STROBE through this block and
# the comparators have reset, which takes 0.22 ns from STROBE's fall at fast and 0.51 ns at
# slow (cmp_reset_ns of the comparator bench). The clear chain slows with the corner, so each
# corner gets its own high time, and flow/slack.tcl checks that the chain's shortest path plus
# the comparators' reset covers it.
set decided_high [dict get {slow 2.0 fast 0.7} $corner]
set comparator_reset [dict get {slow 0.5 fast 0.2} $corner]
set decided_rise 2005.0
create_clock -name DECIDED -period $period \
  -waveform [list $decided_rise [expr {$decided_rise + $decided_high}]] [get_ports decided]

# comparator outputs
# ABOVE_HI and ABOVE_LO settle at least 1 ns before DECIDED rises (cmp_order_ns of the
# comparator bench), and they hold until the next period's decision, over 99 us later. Armed
# and FIRE take them on DECIDED's fall, so the delays count from the fall before.
set_input_delay -clock DECIDED -clock_fall -max [expr {$period - 1.0 - $decided_high}] \
  [get_ports {above_hi above_lo}]
set_input_delay -clock DECIDED -clock_fall -min 99000.0 [get_ports {above_hi above_lo}]

# hold release
# HOLD falls from a flop in the always-on block on a CLK fall.
set_input_delay -clock CLK -clock_fall -max 5.0 [get_ports hold]
set_input_delay -clock CLK -clock_fall -min 0.0 [get_ports hold]

# on-time ends
# TON_DONE and TMAX_DONE only clear FIRE, and their ramps reset as FIRE falls, a period
# before the next DECIDED fall can capture FIRE again, so their release is not timed.
set_false_path -from [get_ports {ton_done tmax_done}]

# outputs
# Each output drives one isolation gate in the always-on block.
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
