// Escli model runs: one second of harvesting, or the episode bench's episode
//
// +mode=second starts just after an episode (reservoir at the lower threshold, buffer at 1.6 V) and
// harvests for one second with the pump of 220 nA and a 1 uA load that cuts out at 1.6 V and is
// shunted above 2.6 V. +mode=episode repeats the transistor episode bench: reservoir from 8.95 V with
// 2.2 uA until ARMED rises and 220 nA after, buffer from 1.6 V with no load, until ARMED falls.

`timescale 1ns / 1ps

module escli_model_run;

  localparam real PeriodNs = 100_000.0;
  localparam real FirstRiseNs = 20_000.0;
  localparam real ReleaseNs = 5_000.0;
  localparam real SecondNs = 1e9;
  localparam real EpisodeLimitNs = 4e6;
  localparam real FreewheelNs = 50_000.0;

  logic clk = 1'b0;
  logic pd;
  logic armed;

  escli_model model (
      .clk  (clk),
      .pd   (pd),
      .armed(armed)
  );

  // clock and power-down as in the transistor benches
  initial begin
    #(FirstRiseNs);
    forever begin
      clk = 1'b1;
      #(PeriodNs / 2);
      clk = 1'b0;
      #(PeriodNs / 2);
    end
  end

  // PD rises just after time zero, so the hold flops see an edge
  initial begin
    #1 pd = 1'b1;
    #(ReleaseNs - 1) pd = 1'b0;
  end

  // trace, every millisecond and around each shot
  int trace = 0;
  string trace_path;

  task automatic trace_row();
    if (trace == 0) return;
    model.advance();
    $fdisplay(trace, "%.9e,%.6f,%.6f,%0d", $realtime * 1e-9, model.v_res, model.v_buf, armed === 1'b1);
  endtask

  initial begin
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0) $fatal(1, "escli_model_run: can't write %s", trace_path);
      $fdisplay(trace, "time_s,vres_v,vbuf_v,armed");
    end
  end

  always #(1e6) trace_row();
  always @(posedge model.fire) trace_row();
  always @(negedge model.fire) trace_row();

  // episodes
  int episodes = 0;
  int shots_at_arm = 0;
  real buffer_at_arm = 0.0;
  real episode_energy_sum = 0.0;
  real peak_first = 0.0;

  // ledger at the first FIRE of an episode and at the end of its last shot
  real start_res, start_buf, start_pump, start_vdd;
  real end_res, end_buf, end_pump, end_vdd;
  logic first_fire_seen = 1'b0;

  always @(posedge armed) begin
    episodes++;
    shots_at_arm = model.shots;
    buffer_at_arm = model.buffer_energy;
    first_fire_seen = 1'b0;
  end

  always @(posedge model.fire) begin
    if (!first_fire_seen) begin
      first_fire_seen = 1'b1;
      start_res = model.v_res;
      start_buf = model.v_buf;
      start_pump = model.pump_energy;
      start_vdd = model.controller_vdd_energy;
    end
  end

  always @(model.shots) begin
    end_res = model.v_res;
    end_buf = model.v_buf;
    end_pump = model.pump_energy;
    end_vdd = model.controller_vdd_energy;
    if (model.shots - shots_at_arm == 1 && episodes == 1) peak_first = model.last_peak;
  end

  always @(negedge armed) begin
    if (episodes > 0) begin
      episode_energy_sum += model.buffer_energy - buffer_at_arm;
    end
  end

  function automatic real square(real x);
    return x * x;
  endfunction

  // runs
  string mode;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "escli_model_run: no +mode");
    #0;
    if (mode == "second") run_second();
    else if (mode == "episode") run_episode();
    else $fatal(1, "escli_model_run: unknown mode %s", mode);
    if (trace != 0) $fclose(trace);
    $finish;
  end

  task automatic run_second();
    model.v_res = model.lower_v;
    model.v_buf = 1.6;
    model.pump_current = 220e-9;
    model.load_current = 1e-6;
    model.buffer_floor = 1.6;
    model.buffer_clamp = 2.6;
    #(SecondNs);
    model.advance();
    if (episodes == 0) $fatal(1, "escli_model_run: no episode in one second");
    $display("second_episodes = %0d", episodes);
    $display("second_shots = %0d", model.shots);
    $display("second_buffer_uj = %.6f", model.buffer_energy * 1e6);
    $display("second_pump_uj = %.6f", model.pump_energy * 1e6);
    $display("second_controller_nj = %.6f",
             (model.controller_res_energy + model.controller_vdd_energy) * 1e9);
    $display("second_controller_vdd_nj = %.6f", model.controller_vdd_energy * 1e9);
    $display("second_load_uj = %.6f", model.load_energy * 1e6);
    $display("second_clamp_uj = %.6f", model.clamp_energy * 1e6);
    $display("second_vres_end_v = %.6f", model.v_res);
    $display("second_vbuf_end_v = %.6f", model.v_buf);
    if (completed_episodes() > 0)
      $display("second_episode_nj = %.6f", episode_energy_sum / completed_episodes() * 1e9);
  endtask

  function automatic int completed_episodes();
    return (armed === 1'b1) ? episodes - 1 : episodes;
  endfunction

  task automatic run_episode();
    real spent, gain;
    model.v_res = 8.95;
    model.v_buf = 1.6;
    model.pump_current = 2.2e-6;
    model.load_current = 0.0;
    fork
      begin
        @(posedge armed);
        model.advance();
        model.pump_current = 220e-9;
        @(negedge armed);
        #(FreewheelNs);
      end
      begin
        #(EpisodeLimitNs);
        $fatal(1, "escli_model_run: the episode did not end in %.0f us", EpisodeLimitNs / 1e3);
      end
    join_any
    disable fork;
    if (!first_fire_seen) $fatal(1, "escli_model_run: no shot in the episode");
    gain = 0.5 * model.CBuf * (square(end_buf) - square(start_buf));
    spent = 0.5 * model.CRes * (square(start_res) - square(end_res)) + (end_pump - start_pump)
          + (end_vdd - start_vdd);
    $display("episode_vres_first_fire_v = %.6f", start_res);
    $display("episode_vres_end_v = %.6f", end_res);
    $display("episode_shots = %0d", model.shots);
    $display("episode_buffer_nj = %.6f", gain * 1e9);
    $display("episode_efficiency_pct = %.4f", 100 * gain / spent);
    $display("episode_first_peak_ma = %.6f", peak_first * 1e3);
    $display("episode_vbuf_end_v = %.6f", end_buf);
  endtask

endmodule
