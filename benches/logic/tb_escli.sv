// Self-checking testbench of the Escli sequencer and always-on hold

`timescale 1ns / 1ps

module tb_escli;

  // The model's comparators and timers answer the sequencer. Its block figures here are the
  // design targets, because the bench checks the logic and no corner applies to it.
  localparam real Period = 100_000.0;
  localparam real Slack = 10.0;
  localparam real Settle = 10.0;

  typedef enum {WindowNormal, WindowStuckLow, WindowStuckHigh} window_mode_t;

  logic clk = 1'b0;
  logic pd;
  logic armed;

  escli_model model (
      .clk  (clk),
      .pd   (pd),
      .armed(armed)
  );

  wire hold = model.hold;
  wire sample = model.sample;
  wire strobe = model.strobe;
  wire fire = model.fire;
  wire sample_raw = model.sample_raw;
  wire strobe_raw = model.strobe_raw;
  wire fire_raw = model.fire_raw;
  wire armed_raw = model.armed_raw;
  wire decided = model.decided;
  wire above_hi = model.above_hi;
  wire above_lo = model.above_lo;

  int failures = 0;
  int unknown_outputs = 0;

  task automatic fail(string message);
    failures++;
    $display("FAIL %0.3f us: %s", $realtime / 1000.0, message);
  endtask

  // clock
  always #(Period / 2) clk = ~clk;

  // reservoir, held by a pump that lifts it by the given step each period
  function automatic real reservoir();
    model.advance();
    return model.v_res;
  endfunction

  task automatic set_reservoir(real volts, real rise_per_period);
    model.set_reservoir(volts);
    model.pump_current = rise_per_period * model.CRes / (Period * 1e-9);
  endtask

  // stuck timers
  window_mode_t window_mode = WindowNormal;
  logic ton_stuck = 1'b0;
  logic tmax_stuck = 1'b0;

  task automatic set_window(window_mode_t mode);
    window_mode = mode;
    case (mode)
      WindowStuckLow:  force model.win_done = 1'b0;
      WindowStuckHigh: force model.win_done = 1'b1;
      default:         release model.win_done;
    endcase
  endtask

  task automatic set_ramps(logic on_time_stuck, logic maximum_stuck);
    ton_stuck = on_time_stuck;
    tmax_stuck = maximum_stuck;
    if (on_time_stuck) force model.ton_done = 1'b0;
    else release model.ton_done;
    if (maximum_stuck) force model.tmax_done = 1'b0;
    else release model.tmax_done;
  endtask

  // reference state, updated at each decision
  logic armed_expected = 1'b0;
  logic previous_lo = 1'b0;
  real decision_time = -1.0;
  real decision_volts = 0.0;
  logic decision_armed = 1'b0;

  // coverage of the directed cases
  int arms = 0;
  int stale_flips = 0;
  int ends_on_time = 0;
  int ends_max = 0;
  int ends_clock = 0;
  int stuck_window_periods = 0;
  int releases = 0;

  always @(posedge hold) armed_expected = 1'b0;

  always @(posedge decided) begin
    logic was_armed;
    was_armed = armed_expected;
    if (above_lo !== previous_lo && previous_lo === 1'b1 && was_armed) stale_flips++;
    previous_lo = above_lo;
    decision_time = $realtime;
    decision_volts = reservoir();
    armed_expected = (armed_expected | above_hi) & above_lo;
    decision_armed = armed_expected;
    #(Settle);
    if (armed_raw !== armed_expected)
      fail($sformatf("armed is %b after a decision at %.3f V, expected %b", armed_raw, decision_volts,
                     armed_expected));
    if (!was_armed && armed_expected) arms++;
  end

  // period bookkeeping
  real clock_rise = 0.0;
  int period_shots = 0;
  logic shot_expected = 1'b0;

  always @(posedge clk) begin
    if (shot_expected && period_shots != 1 && !hold && window_mode == WindowNormal)
      fail($sformatf("%0d shots in a period that decided to fire", period_shots));
    clock_rise = $realtime;
    period_shots = 0;
    shot_expected = 1'b0;
  end

  // a SAMPLE still high at the clock had no decision and must end there
  always @(posedge clk) begin
    logic sample_before, hold_before;
    sample_before = sample_raw;
    hold_before = hold;
    #(Settle);
    if (hold_before === 1'b0 && sample_raw !== ~sample_before)
      fail($sformatf("SAMPLE went from %b to %b at the clock", sample_before, sample_raw));
  end

  always @(negedge decided) shot_expected = decision_armed && decision_time >= clock_rise;

  // shot checks
  real shot_start = 0.0;
  logic shot_ton_stuck = 1'b0;
  logic shot_tmax_stuck = 1'b0;

  always @(posedge fire) begin
    shot_start = $realtime;
    shot_ton_stuck = ton_stuck;
    shot_tmax_stuck = tmax_stuck;
    period_shots++;
    if (period_shots > 1) fail("a second shot in one clock period");
    if (hold !== 1'b0) fail("shot during hold");
    if (window_mode != WindowNormal) fail("shot with the window timer stuck");
    if (decision_time < clock_rise) fail("shot without a decision in this period");
    else if (decision_volts <= model.lower_v)
      fail($sformatf("shot with the reservoir at %.3f V, below the lower threshold", decision_volts));
  end

  always @(negedge fire) begin
    real width;
    width = $realtime - shot_start;
    if (hold === 1'b1) begin
      // isolation ends the shot
    end else if (!shot_ton_stuck) begin
      ends_on_time++;
      if (width < model.ontime_ns - Slack || width > model.ontime_ns + Slack)
        fail($sformatf("shot of %.1f ns, expected the on-time of %.1f ns", width, model.ontime_ns));
    end else if (!shot_tmax_stuck) begin
      ends_max++;
      if (width < model.ontime_max_ns - Slack || width > model.ontime_max_ns + Slack)
        fail($sformatf("shot of %.1f ns with TON_DONE stuck, expected %.1f ns", width,
                       model.ontime_max_ns));
    end else begin
      ends_clock++;
      if ($realtime - clock_rise > Slack)
        fail($sformatf("shot with both timers stuck ended %.1f ns after the clock", $realtime - clock_rise));
    end
  end

  // nothing moves while held
  always @(posedge sample) if (hold !== 1'b0) fail("SAMPLE during hold");
  always @(posedge strobe) begin
    if (hold !== 1'b0) fail("STROBE during hold");
    if (window_mode != WindowNormal) fail("STROBE with the window timer stuck");
  end

  // reset test
  task automatic check_outputs(string phase, logic hold_level);
    logic [7:0] enables;
    enables = {sample_raw, strobe_raw, fire_raw, armed_raw, sample, strobe, fire, armed};
    for (int bit_index = 0; bit_index < 8; bit_index++)
      if (enables[bit_index] === 1'bx || enables[bit_index] === 1'bz) unknown_outputs++;
    if (hold === 1'bx || hold === 1'bz) unknown_outputs++;
    if (enables !== 8'b0) fail($sformatf("%s: enables %b are not all low", phase, enables));
    if (hold !== hold_level) fail($sformatf("%s: HOLD is %b, expected %b", phase, hold, hold_level));
  endtask

  task automatic check_known(string phase);
    logic [8:0] outputs;
    outputs = {sample_raw, strobe_raw, fire_raw, armed_raw, sample, strobe, fire, armed, hold};
    for (int bit_index = 0; bit_index < 9; bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
        unknown_outputs++;
        $display("UNKNOWN %0.3f us: %s, output %0d", $realtime / 1000.0, phase, bit_index);
      end
  endtask

  // power-down release: HOLD falls on the clock fall after the second rise, the first SAMPLE
  // comes on the third rise
  task automatic release_power_down();
    real rises[3];
    real first_sample;
    @(posedge clk);
    #1000;
    pd = 1'b0;
    releases++;
    for (int rise = 0; rise < 3; rise++) begin
      @(posedge clk);
      rises[rise] = $realtime;
      #(Settle);
      if (rise < 2 && hold !== 1'b1) fail("HOLD released before the fall after the second clock rise after PD");
      if (rise < 2 && sample !== 1'b0) fail("SAMPLE before the third clock rise after PD");
      if (rise == 1) begin
        @(negedge clk);
        #(Settle);
        if (hold !== 1'b0) fail("HOLD still high after the fall that follows the second clock rise after PD");
      end
    end
    if (sample !== 1'b1) fail("no SAMPLE on the third clock rise after PD");
    check_known("after release");
  endtask

  task automatic wait_periods(int count);
    repeat (count) @(posedge clk);
  endtask

  // scenario
  initial begin
    int periods;
    // power-up in power-down, unpowered outputs high so the isolation has work to do
    model.unpowered = 4'b1111;
    #1 pd = 1'b1;
    #1000;
    check_outputs("power-down, before any clock", 1'b1);
    wait_periods(2);
    #1000;
    check_outputs("power-down, clock running", 1'b1);

    // release and a whole episode
    set_reservoir(8.8, 0.05);
    release_power_down();
    periods = 0;
    while (armed !== 1'b1 && periods < 20) begin
      wait_periods(1);
      periods++;
    end
    if (armed !== 1'b1) fail("no episode started above the upper threshold");
    periods = 0;
    while (armed === 1'b1 && periods < 40) begin
      wait_periods(1);
      periods++;
    end
    if (armed !== 1'b0) fail("the episode did not end at the lower threshold");
    if (stale_flips == 0) fail("the lower comparator never flipped on the last period");
    wait_periods(3);
    check_known("after an episode");

    // shots with stuck on-time generators
    set_reservoir(9.2, 0.4);
    wait_periods(2);
    if (armed !== 1'b1) fail("no episode for the stuck timer cases");
    @(negedge clk);
    set_ramps(1'b1, 1'b0);
    wait_periods(2);
    @(negedge clk);
    set_ramps(1'b1, 1'b1);
    wait_periods(3);
    @(negedge clk);
    set_ramps(1'b0, 1'b0);
    wait_periods(1);

    // stuck window timer, low and then high
    set_reservoir(9.2, 0.0);
    @(negedge clk);
    set_window(WindowStuckLow);
    repeat (4) begin
      wait_periods(1);
      stuck_window_periods++;
    end
    // a new WIN_DONE edge while SAMPLE is high would be a real window, so stick it between samples
    do @(negedge clk); while (sample_raw !== 1'b0);
    set_window(WindowStuckHigh);
    repeat (3) begin
      wait_periods(1);
      stuck_window_periods++;
    end
    @(negedge clk);
    set_window(WindowNormal);
    wait_periods(3);

    // power-down in the middle of a shot, unpowered outputs unknown this time
    model.unpowered = 4'bxxxx;
    set_reservoir(9.2, 0.3);
    wait_periods(2);
    @(posedge fire);
    #1000;
    pd = 1'b1;
    #(Settle);
    if (fire !== 1'b0 || sample !== 1'b0) fail("power-down did not stop the shot at once");
    wait_periods(2);
    #1000;
    check_outputs("power-down during an episode", 1'b1);
    release_power_down();
    wait_periods(6);
    check_known("end");

    // coverage of every directed case
    if (arms == 0) fail("no arming was seen");
    if (ends_on_time == 0) fail("no shot ended at TON_DONE");
    if (ends_max == 0) fail("no shot ended at TMAX_DONE");
    if (ends_clock == 0) fail("no shot ended at the clock");
    if (stuck_window_periods == 0) fail("the stuck window case did not run");
    if (releases != 2) fail("the release sequence did not run twice");

    $display("coverage: arms %0d, stale flips %0d, ends at TON_DONE %0d, TMAX_DONE %0d, clock %0d",
             arms, stale_flips, ends_on_time, ends_max, ends_clock);
    $display("RESULT failures %0d unknown_outputs %0d", failures, unknown_outputs);
    $finish;
  end

  // watchdog
  initial begin
    #(200.0 * Period);
    fail("watchdog expired");
    $display("RESULT failures %0d unknown_outputs %0d", failures, unknown_outputs);
    $finish;
  end

endmodule
