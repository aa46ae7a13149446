Design review
=============

The plan was reviewed by reading before any design work, and each finding below was fixed
in the plan or in the circuit. Every finding names the bench figure or test that covers it.
The rows named in the last column are signoff rows of ``signoff/escli.toml`` unless they say
otherwise; a row that is not met yet stands in ``signoff/pending``.

The second review of the plan added cases R2-1 and R2-2. R2-1 is covered by a row. R2-2 held
for a bisection that uses ``reset``, and our bench avoids that.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Divider units large enough for 0.4% matching hold 2 pF, so TAP_HI is 4% low at the
       strobe and no episode starts.
     - serious
     - Units of w = 0.35 um, l = 136 um, taps loaded by 15 fF at most, a 2.0 to 2.6 us
       window, random terms combined by root-sum-square.
     - Rows ``divider_settled_hi``, ``divider_settled_lo`` (divider bench) and
       ``window_time`` (timers bench) at every corner, and the 30-sample mismatch rows of
       the thresholds bench.
   * - DR2
     - The idle budget left out the string's recharge, 10 to 12 pJ a sample, which takes
       idle power to 300 nW.
     - serious
     - Divider line 120 nW, divider shifter 2 pJ a flip, idle sink 2 to 3 nA.
     - Row ``divider_shifter_energy`` (level_shifter bench); ``divider_energy_pj`` printed
       by the divider bench; row ``idle_power`` (idle bench).
   * - DR3
     - A PMOS-only cascoded shifter stops 1.3 V above VFL, the gate buffer drains 80 pC a
       shot into VFL and the switch barely turns on by the second shot.
     - serious
     - Cross-coupled NMOS pair at VFL; 1.3 pC a shot into VFL; sink boosted to 30 nA or
       more while ARMED.
     - Rows ``shifter_on_level``, ``shifter_off_level``, ``switch_vfl_charge``,
       ``rail_gap_idle``, ``rail_gap_boost``, ``rail_shot_droop``; ``rail_gap_min_v`` and
       ``rail_gap_max_v`` printed by the episode bench, ``gap_before`` and ``gap_after``
       by the shot bench.
   * - DR4
     - The sequencer acts on the latches' previous decision, so one shot too many fires at
       the end of an episode.
     - serious
     - DECIDED from each StrongARM before its SR latch; ARMED captured on DECIDED's rise and
       FIRE clocked on its fall.
     - Row ``comparator_order`` (comparator bench); the logic bench's flip on the last
       period; rows ``no_shot_below_lower`` and ``one_shot_per_edge`` (episode bench).
   * - DR5
     - A gated bias line needs 3 us to restart, which stretches the window and lengthens
       the on-time to a 3.2 mA peak.
     - serious
     - Bias lines run whenever the hold is clear, consumers are switched. The lines get
       their own release (BIAS_HOLD) two periods before the first sample.
     - Timers bench (bias, window and both on-times over the sample-to-fire sequence), rows
       ``window_time``, ``ontime_max_time``, ``ramp_delay``; the shot bench samples after a
       wake from power-down.
   * - DR6
     - A shot bench with a bench FIRE pulse measures the pulse, and an episode counted from
       the bench's start overstates efficiency.
     - serious
     - The shot bench runs the real sequencer and timers with a tied-high comparator
       stand-in; the episode counts energy from the first FIRE to the end of the last
       freewheel with the pump's and VDD's energy spent.
     - Planted fault ``ontime_cap_scaled`` must fail ``first_shot_peak``; the episode bench
       prints ``vres_first_fire_v``; known-answer tests in ``tests/test_episode.py``.
   * - DR7
     - A single switch sees 10.74 V at the 10 V clamp with LX at -0.74 V.
     - serious
     - Cascode pfet_g5v0d10v5 with its gate at VFL; 100 ohm at slow; rings around the
       freewheel device in the layout.
     - Rows ``gate_rating`` and ``wake_vds`` (wake bench, every g5v0d10v5 device),
       ``stage_vgs``, ``stage_vds``, ``switch_resistance``, ``freewheel_drop``. The ring
       and spacing check waits for the layout.
   * - DR8
     - At power-down release the sequencer powers up unreset with the shifters free and can
       fire below the lower threshold.
     - serious
     - An always-on hold, set by PD and cleared on the clock fall after the second CLK
       rise, holds the shifters, isolates the enables and resets the sequencer.
     - Row ``hold_switch_off`` (hold bench: FIRE forced high through the hold at 5 V); row
       ``wake_sample_first`` (wake bench); the logic bench's power-down release check.
   * - DR9
     - The run needed 306 CPU-min, 38 minutes on eight cores.
     - serious
     - A faster pump until ARMED, bisection inside one run, faults on short rows.
     - signoff's report gives each bench's CPU time, and ``.ci/run`` prints the wall time.
   * - DR10
     - Without TON_DONE the switch stays on until the next clock and peaks at 5.3 mA.
     - minor
     - Every CLK rise clears SAMPLE and FIRE; a second ramp from PB2 ends any shot at about
       6 us.
     - Row ``ontime_max_time`` (timers bench); the logic bench's stuck TON_DONE, stuck
       TMAX_DONE and stuck WIN_DONE cases. Shot benches with the timers stuck are not
       built yet and are listed as pending.
   * - DR11
     - The MIM corner alone uses the whole 15% on-time allowance.
     - minor
     - A 20% budget and a gate-oxide share in the ramp capacitor that offsets the MIM
       corner.
     - Row ``first_shot_peak`` and ``conduction_us`` printed by the shot bench at every
       corner; row ``ramp_delay``.
   * - R2-1
     - The divider shifter's charge into VFL can exceed the idle sink's charge a period,
       and the rail gap would shrink over a 136 ms charge. No bench ran long enough.
     - serious
     - Held to a charge budget per period.
     - Row ``rail_charge_margin`` (rail_budget bench): idle sink charge a period less
       0.066 pC of pump tracking less the shifter's charge into VFL, at every corner; the
       idle bench prints the rail's drift per period.
   * - R2-2
     - A bisection that calls ``reset`` redraws mismatch at every trial, so the three-sigma
       rows read too small.
     - serious
     - The thresholds bench steps the reservoir with ``alter`` and a new transient and
       never calls ``reset``.
     - Row ``bisection_repeat``: the same trial run twice in one sample sees the same tap
       voltage.
