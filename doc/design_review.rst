Design review
=============

The plan was reviewed by reading before any design work, and each finding below was fixed
in the plan or in the circuit. Every finding names the bench figure or test that covers it.
The rows named in the last column are signoff rows of ``signoff/escli.toml`` unless they say
otherwise; a row that is not met yet stands in ``signoff/pending``.

The second review of the plan added cases R2-1 and R2-2. R2-1 is covered by a row. R2-2 held
for a bisection that uses ``reset``, and our bench avoids that.

After the first landing its benches were run one corner at a time and their waveforms read,
and the changes that followed were reviewed again by reading. That round gave DR12 to DR26.

The third landing was reviewed by a CI run in a fresh clone, by reading the cells and the
layout script, and by runs of one corner each: a brown-out deck on the power path, an RC
extraction of the power stage, the divider on the kit's own ngspice library, and cases that
start the macro as a real charge-up would. That round gave DR27 to DR39. Later runs at the
crossings of the specification's ranges and a power-up with the bias from rest gave R4-1
and R4-2.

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
     - DECIDED from each StrongARM before its SR latch; ARMED and FIRE both take the next
       episode state from the latches' outputs on DECIDED's fall (DR33).
     - Row ``comparator_order`` (comparator bench); the logic bench's flip on the last
       period; rows ``no_shot_below_lower`` and ``one_shot_per_edge`` (episode bench). The
       flow times WIN_DONE and DECIDED as clocks, with the latches' outputs into armed and
       FIRE timed from 1 ns before DECIDED's rise (rows ``flow_slack_slow`` and ``flow_slack_fast``), and the
       planted fault ``fire_from_stale_armed`` must fail ``logic_bench``.
   * - DR5
     - A gated bias line needs 3 us to restart, which stretches the window and lengthens
       the on-time to a 3.2 mA peak.
     - serious
     - Bias lines run whenever PD is low, consumers are switched. The lines start as PD
       falls, over two periods before the first sample (DR22).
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
     - Row ``ontime_max_time`` (timers bench); rows ``stuck_ton_conduction``,
       ``stuck_ton_peak``, ``stuck_window_no_shot`` and ``stuck_window_sample`` (shot_stuck
       bench, slow); the logic bench's stuck TON_DONE, stuck TMAX_DONE and stuck WIN_DONE
       cases.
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
   * - DR12
     - While the pump charges the reservoir from 0 V at fast, the rail stays at a 0.7 to
       0.9 V gap, because half-set level shifters feed VFL more than the idle sink takes.
     - serious
     - A start-up sink in the rail, enabled while the gap is small; both shifters rest off
       and the gate buffer's path to VFL is cut until the gap is good (RAIL_OK).
     - Rows ``startup_gap``, ``startup_gap_end``, ``startup_vres_end`` (rail_startup
       bench, both orders of power-up, every corner) and ``rail_kick_undershoot`` (rail
       bench, the loop's response to one shot's charge). No bench sets VFL by ``.ic``.
   * - DR13
     - The window spreads 8 to 9% per sigma over mismatch, 1.66 to 2.53 us over 30 samples.
     - serious
     - NB, every NB consumer, PB and its legs built from one w = 4, l = 16 unit.
     - Rows ``window_time_mismatch`` and ``ontime_mismatch`` (timers bench, 30 samples at
       tt, three sigma).
   * - DR14
     - A trial without STROBE reads the latch's reset state as a decision.
     - serious
     - Each trial reads the latch 100 ns after its own STROBE and stops the run with an
       error when STROBE does not come.
     - The thresholds bench's trials, all 93 runs of a sign-off; row ``bisection_repeat``
       reads TAP_HI 5 ns before STROBE.
   * - DR15
     - The power-down and hold rows read the inductor's ring, set off by the ``.ic`` on the
       buffer, not the switch.
     - serious
     - The buffer is held by a 1.6 V source and the current through LX is read from t = 0,
       with its charge.
     - Rows ``off_in_power_down`` (pd bench) and ``hold_switch_off`` (hold bench) at every
       corner; the pd bench prints ``buffer_leak_na`` and ``lx_charge_pc``.
   * - DR16
     - HOLD clears at the first CLK fall at fast and a forced FIRE drives 15.8 mA.
     - serious
     - The latches of the hold flops jumped state within one solver step at the default
       charge tolerance; every run now sets ``chgtol=1e-15`` (see the design failures).
     - Rows ``hold_release_edge`` (hold bench) and ``wake_release_edge`` (wake bench) at
       every corner.
   * - DR17
     - The shifter's reset edge takes a gate to 5.51 V at slow.
     - minor
     - SET and RESET drivers of l = 1 slow the pull-downs' gate edges, and the well
       devices of the switch see GUARD, the higher of MID and VFL.
     - Rows ``stage_vgs`` (power_stage bench) and ``gate_rating`` (wake bench, every
       g5v0d10v5 device, with the source taken as the channel terminal nearer the bulk's
       rail, since extraction lists drain and source in either order).
   * - DR18
     - The comparator output latches start at mid-rail and the solver picks their state.
     - minor
     - A MIM from OUTP to VSS and from OUTN to VDD give a power-up state; every bench
       starts them reading below by ``.ic``.
     - Row ``comparator_order`` with the added load; the idle bench at tt read 194.915 nW
       with KLU and 194.917 nW without it (schematic, before the core was drawn).
   * - DR19
     - The whole run took 168 CPU-min.
     - minor
     - KLU for every transient but the thresholds bench's, where KLU overflowed the divider
       model in some mismatch samples; the step guide kept. The trapezoidal rule is damped
       by ``xmu=0.45``, since undamped steps stalled the wake bench at slow, and the wake
       bench damps it by ``xmu=0.4``, since it stalled again at 0.45 (see the design
       failures).
     - ``.ci/run`` prints its wall time; signoff's report gives each bench's CPU time. The
       CI run of 7ab7885 took 130 CPU-min and 21 minutes, still over the budget, which stands
       on the pending list.
   * - DR20
     - A pull-up cannot overpower the gate buffer, which carries 50 uA into VFL at a 1.2 V
       gap.
     - serious
     - A series device cuts the buffer's path to VFL until the gap is good.
     - Row ``startup_gap`` at fast; the current into VFL over the gap, printed by the
       rail_startup bench.
   * - DR21
     - With an empty reservoir the buffer discharges through the cascode, the switch and its
       drain junction.
     - serious
     - The switch's n-well and its gate's off level follow the higher of VRES and MID.
     - Row ``startup_lx_charge`` (rail_startup bench, at most 1 nC either way).
   * - DR22
     - Larger bias units cannot settle between the hold's release and the first FIRE.
     - serious
     - The bias lines follow PD, and a released kick takes PB to its operating point.
     - Row ``first_shot_peak`` (the shot bench wakes from power-down) at slow; the timers
       bench samples 200 us after the bias starts.
   * - DR23
     - A drain-area slip in the freewheel device is caught only by chance.
     - serious
     - The planted layout fault draws the outer switch with half its fingers.
     - The ``[[fault]]`` of ``signoff/escli_core.toml``.
   * - DR24
     - A device-current probe breaks on the extracted power stage.
     - serious
     - Benches read the current through LX at named nets.
     - Row ``off_in_power_down`` on the extracted power stage.
   * - DR25
     - A release window in microseconds fails a correct hold chain when PD falls just after
       an edge.
     - minor
     - The release is counted in clock edges from the first rise after PD falls.
     - Rows ``hold_release_edge`` and ``wake_release_edge``.
   * - DR26
     - Bias consumers left on the old unit carry a different current when the diode grows.
     - minor
     - Every NB consumer in the rail and the bias is the new unit.
     - Rows ``rail_gap_idle``, ``rail_gap_boost`` and ``rail_charge_margin`` at every corner.
   * - DR27
     - VDD and IBIAS falling during a shot leave the switch's shifter set, so the inductor
       reaches 5.3 mA, the reservoir empties and VFL goes to -0.58 V.
     - serious
     - The switch's shifter is held set by a current from the VDD side (a keeper enabled by
       its KEEP port) and resets itself from the reservoir side when that current stops.
       The divider's string has a bottom switch gated by the VDD-level SAMPLE, and its own
       shifter without the keeper.
     - Rows ``brownout_conduction``, ``brownout_peak``, ``brownout_vfl``,
       ``brownout_divider`` and ``brownout_guard_vds`` (brownout bench, every corner); the
       last two are not met and stand in ``signoff/pending``.
   * - DR28
     - VDD rising with PD low wakes the hold chain and the sequencer in any state, and a shot
       can start below the lower threshold.
     - serious
     - A self-biased power-on reset sets the hold chain as PD does.
     - Rows ``power_up_low_charge``, ``power_up_no_early_shot``, ``por_release`` and
       ``por_held`` (power_up and por benches, every corner).
   * - DR29
     - Capacitance-only extraction hides 30 ohm of wiring in the switch path.
     - serious
     - The core configuration extracts the power stage with RC; three contact columns a
       strip, strapped tracks, the switch's and cascode's wells side by side.
     - Row ``core_switch_resistance`` on the RC-extracted power stage.
   * - DR30
     - The planted layout fault is one that LVS already catches.
     - serious
     - A finger length typed ten times too long at the same total width, which LVS passes.
     - The ``[[fault]]`` of ``signoff/escli_core.toml``, with LVS matching.
   * - DR31
     - The freewheel's injected charge is collected at one corner of its ring.
     - serious
     - The collector ring is tied along its whole length and the freewheel's source
       returns on its own strap.
     - ``make layout`` prints the ring's ties and the distance to the nearest VFL or REF
       device. No simulation covers the substrate.
   * - DR32
     - VFL and REF on the MIM bottom plate carry 305 and 51 fF to VSS.
     - minor
     - VRES on the bottom plate, VFL and REF on the top plate, and a twentieth hold unit.
     - Rows ``rail_shot_droop``, ``rail_charge_margin`` and ``core_rail_gap_idle`` on the
       extracted rail.
   * - DR33
     - FIRE copies armed on the fall of a 0.7 to 2 ns DECIDED pulse while armed changes on
       its rise.
     - minor
     - Armed and FIRE both take the next state on DECIDED's fall from the latches' outputs.
     - Rows ``flow_slack_slow`` and ``flow_slack_fast``; the episode at three corners; the
       planted fault ``fire_from_stale_armed`` (``logic_bench``).
   * - DR34
     - With the units' sidewall capacitance TAP_HI is 89% settled at the strobe, and both
       thresholds leave their band at tt.
     - serious
     - The divider and refnet cells carry the sidewall term, and the string's bottom is
       switched too, so it floats at its own level between samples.
     - Rows ``threshold_upper``, ``threshold_lower``, both mismatch rows, ``tap_hi_settled``
       and ``tap_lo_settled`` (thresholds bench, every corner); the episode prints
       ``tap_lo_episode_error_pct``.
   * - DR35
     - A VDD detector on 1 nA takes 5 to 120 us to act.
     - serious
     - The bound comes from the reservoir side (DR27), and the reset pulls the latch.
     - The brownout bench.
   * - DR36
     - With a collapsed rail the first shot after power-up comes 20 to 30 cycles after VDD.
     - serious
     - The first shot is counted from the reset's release and RAIL_OK both being good.
     - Row ``power_up_first_shot`` (power_up bench).
   * - DR37
     - The draft idle table did not add up.
     - serious
     - The idle bench's split is the starting point, and the stretch row stands unmet.
     - Idle bench; ``idle_power_stretch`` in ``signoff/pending``.
   * - DR38
     - The draft run-cost plan could not reach 120 CPU-min.
     - serious
     - New benches start from the shortest state that shows their event.
     - ``.ci/run`` prints its CPU time and wall time; ``bench_cpu_budgets`` in
       ``signoff/pending``.
   * - DR39
     - The power-on reset was budgeted at typical only.
     - serious
     - Its draw counts in the power-down rows at fast and 70 C, and its release level has a
       window at every corner.
     - Row ``pd_leakage_vdd`` at fast; rows ``por_release``, ``por_release_mismatch``,
       ``por_reassert_mismatch`` and the ``floor_`` rows of the timers and comparator
       benches at every corner at 0 and 70 C.
   * - R4-1
     - At ff and 0 C the reset released at up to 1.80 V at three sigma, and some chips
       never released at 1.62 V.
     - serious
     - A pull-up that halves VDD against a body-limited thick diode stack.
     - Rows ``por_release_mismatch`` and ``por_release_at_min_supply``.
   * - R4-2
     - With IBIAS rising together with VDD, the first shot peaks at 3.4 to 4.4 mA, because NB
       charges from rest.
     - serious
     - IBIAS must flow 1 ms before the reset releases or PD falls (datasheet).
     - Row ``power_up_first_peak`` (power_up bench).
