// Escli real-number model in its application circuit
//
// We keep the reservoir and the buffer as two voltages that move slowly between events (pump,
// controller draw, load) and in one step at the end of each shot. A shot's on-phase is the series
// tank of reservoir, switch, inductor and buffer, solved in closed form from the two voltages at
// FIRE. Its freewheel is the inductor's decay into the buffer through the freewheel junction. The
// comparators, window and on-time timers answer the real sequencer and always-on hold, so the model
// runs exactly the logic that the transistors run. Block figures arrive as plusargs.

`timescale 1ns / 1ps

module escli_model (
    input  logic clk,
    input  logic pd,
    output logic armed
);

  // application circuit
  localparam real CRes = 10e-9;
  localparam real CBuf = 100e-9;
  localparam real LInd = 15e-3;
  localparam real RInd = 60.0;
  localparam real CLx = 10e-12;
  localparam real PumpClamp = 10.0;

  // latch timing
  // Only the order of events depends on these, and no charge moves with them.
  localparam real DecideNs = 20.0;
  localparam real DecidedFallNs = 5.0;
  localparam real SupplyDecayNs = 10.0;

  // block figures
  real upper_v, lower_v;
  real window_ns, ontime_ns, ontime_max_ns;
  real switch_ohm, freewheel_v, gate_charge;
  real idle_level_v, res_static_a, res_sample_c, vdd_static_w, vdd_sample_j;

  function automatic real required(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "escli_model: no +%s", name);
    return value;
  endfunction

  initial begin
    upper_v = required("upper_v");
    lower_v = required("lower_v");
    window_ns = required("window_us") * 1e3;
    ontime_ns = required("ontime_us") * 1e3;
    ontime_max_ns = required("ontime_max_us") * 1e3;
    switch_ohm = required("switch_ohm");
    freewheel_v = required("freewheel_v");
    gate_charge = required("gate_pc") * 1e-12;
    idle_level_v = required("idle_level_v");
    res_static_a = required("res_static_na") * 1e-9;
    res_sample_c = required("res_sample_pc") * 1e-12;
    vdd_static_w = required("vdd_static_nw") * 1e-9;
    vdd_sample_j = required("vdd_sample_pj") * 1e-12;
    if (upper_v <= lower_v || ontime_ns <= 0 || switch_ohm <= 0 || freewheel_v <= 0)
      $fatal(1, "escli_model: block figures out of range");
  end

  // state of the application circuit
  real v_res = 0.0;
  real v_buf = 1.6;
  real pump_current = 220e-9;
  real load_current = 0.0;
  real buffer_floor = 1.6;
  real buffer_clamp = 1e3;
  realtime state_time = 0;

  // energy ledger, joules
  real pump_energy = 0.0;
  real controller_res_energy = 0.0;
  real controller_vdd_energy = 0.0;
  real shot_res_energy = 0.0;
  real buffer_energy = 0.0;
  real load_energy = 0.0;
  real clamp_energy = 0.0;
  int shots = 0;

  // slow terms up to now
  // Between events the pump, the controller's static draw and the load are constant currents,
  // so both voltages move on straight lines.
  function automatic void advance();
    real span, rate, reach, v_start, drain, v_end;
    span = ($realtime - state_time) * 1e-9;
    state_time = $realtime;

    if (span > 0) begin
      v_start = v_res;
      rate = (pump_current - res_static_a) / CRes;
      if (rate > 0 && v_res + rate * span > PumpClamp) begin
        reach = (v_res < PumpClamp) ? (PumpClamp - v_res) / rate : 0.0;
        pump_energy += pump_current * (v_res + PumpClamp) / 2 * reach
                     + res_static_a * PumpClamp * (span - reach);
        v_res = PumpClamp;
      end else begin
        v_res += rate * span;
        pump_energy += pump_current * (v_start + v_res) / 2 * span;
      end
      controller_res_energy += res_static_a * (v_start + v_res) / 2 * span;
      controller_vdd_energy += vdd_static_w * span;

      if (load_current > 0 && v_buf > buffer_floor) begin
        drain = load_current * span / CBuf;
        v_end = (v_buf - drain > buffer_floor) ? v_buf - drain : buffer_floor;
        load_energy += 0.5 * CBuf * (v_buf * v_buf - v_end * v_end);
        v_buf = v_end;
      end
    end
  endfunction

  // charge in or out of the reservoir at its present voltage
  task automatic draw_reservoir(real charge, inout real ledger);
    ledger += charge * (v_res - charge / (2 * CRes));
    v_res -= charge / CRes;
  endtask

  // charge into the buffer, with the load's shunt above its clamp
  task automatic feed_buffer(real charge);
    real v_end;
    v_end = v_buf + charge / CBuf;
    buffer_energy += 0.5 * CBuf * (v_end * v_end - v_buf * v_buf);
    if (v_end > buffer_clamp) begin
      clamp_energy += 0.5 * CBuf * (v_end * v_end - buffer_clamp * buffer_clamp);
      v_end = buffer_clamp;
    end
    v_buf = v_end;
  endtask

  task automatic set_reservoir(real volts);
    advance();
    v_res = volts;
  endtask

  // hold, isolation and the sequencer's supply
  logic hold;
  logic sample, strobe, fire;
  logic sample_raw, strobe_raw, fire_raw, armed_raw;
  logic win_done = 1'b0;
  logic decided = 1'b0;
  logic above_hi = 1'b0;
  logic above_lo = 1'b0;
  logic ton_done = 1'b0;
  logic tmax_done = 1'b0;

  // The header takes the sequencer's supply away while PD is high, so its outputs are unknown
  // there. The supply decays for microseconds while HOLD sets in a gate delay.
  logic supply_off = 1'b1;
  logic [3:0] unpowered = 4'bxxxx;
  logic [3:0] isolated_in;

  always @(posedge pd) supply_off <= #(SupplyDecayNs) 1'b1;
  always @(negedge pd) supply_off = 1'b0;

  assign isolated_in = supply_off ? unpowered : {sample_raw, strobe_raw, fire_raw, armed_raw};

  escli_aon aon (
      .clk       (clk),
      .pd        (pd),
      .hold      (hold),
      .sample_raw(isolated_in[3]),
      .strobe_raw(isolated_in[2]),
      .fire_raw  (isolated_in[1]),
      .armed_raw (isolated_in[0]),
      .win_done  (win_done),
      .sample    (sample),
      .strobe    (strobe),
      .fire      (fire),
      .armed     (armed)
  );

  escli_sequencer sequencer (
      .clk      (clk),
      .hold     (hold),
      .win_done (win_done),
      .decided  (decided),
      .above_hi (above_hi),
      .above_lo (above_lo),
      .ton_done (ton_done),
      .tmax_done(tmax_done),
      .sample   (sample_raw),
      .strobe   (strobe_raw),
      .fire     (fire_raw),
      .armed    (armed_raw)
  );

  // divider and window timer
  // Each sample takes the divider's charge from the reservoir, in proportion to its voltage,
  // and a fixed energy from VDD.
  int window_run = 0;

  task automatic window_timer(int run);
    #(window_ns);
    if (sample === 1'b1 && run == window_run) win_done = 1'b1;
  endtask

  always @(posedge sample) begin
    advance();
    draw_reservoir(res_sample_c * v_res / idle_level_v, controller_res_energy);
    controller_vdd_energy += vdd_sample_j;
    window_run++;
    fork
      window_timer(window_run);
    join_none
  end

  always @(negedge sample) begin
    window_run++;
    win_done = 1'b0;
  end

  // comparators
  // The SR latches keep the last decision while STROBE is low.
  int strobe_run = 0;

  task automatic comparators(int run);
    #(DecideNs);
    if (strobe !== 1'b1 || run != strobe_run) return;
    advance();
    above_hi = v_res > upper_v;
    above_lo = v_res > lower_v;
    #1.0;
    if (strobe === 1'b1 && run == strobe_run) decided = 1'b1;
  endtask

  always @(posedge strobe) begin
    strobe_run++;
    fork
      comparators(strobe_run);
    join_none
  end

  always @(negedge strobe) begin
    strobe_run++;
    decided <= #(DecidedFallNs) 1'b0;
  end

  // on-time and maximum on-time ramps
  int shot_run = 0;

  task automatic ramps(int run);
    fork
      begin
        #(ontime_ns);
        if (fire === 1'b1 && run == shot_run) ton_done = 1'b1;
      end
      begin
        #(ontime_max_ns);
        if (fire === 1'b1 && run == shot_run) tmax_done = 1'b1;
      end
    join
  endtask

  // shot
  realtime fire_time;
  real last_peak = 0.0;

  always @(posedge fire) begin
    advance();
    fire_time = $realtime;
    shot_run++;
    fork
      ramps(shot_run);
    join_none
  end

  always @(negedge fire) begin
    advance();
    shot_run++;
    ton_done = 1'b0;
    tmax_done = 1'b0;
    shot(($realtime - fire_time) * 1e-9);
  end

  // One shot from the two voltages at FIRE. The on-phase is the damped series tank of
  // C_eq = C_res C_buf / (C_res + C_buf) with the switch and inductor resistance:
  //   i(t) = V0 / (omega_d L) exp(-alpha t) sin(omega_d t),  alpha = R / 2L,
  //   q(t) = C_eq V0 (1 - exp(-alpha t) (cos(omega_d t) + alpha / omega_d sin(omega_d t))).
  // The freewheel drives the inductor against the buffer and the junction drop V through R_L:
  //   t_f = L / R_L ln(1 + i1 R_L / V),  q_f = (L i1 - V t_f) / R_L.
  // LX swings from the buffer to the reservoir at turn-on, and that charge reaches the buffer.
  task automatic shot(real span);
    real c_eq, resistance, alpha, omega_d, drive, decay, charge, current, drop, freewheel_time;
    real freewheel_charge, lx_charge, peak_time, peak;

    c_eq = CRes * CBuf / (CRes + CBuf);
    resistance = switch_ohm + RInd;
    alpha = resistance / (2 * LInd);
    omega_d = $sqrt(1.0 / (LInd * c_eq) - alpha * alpha);
    drive = v_res - v_buf;

    decay = $exp(-alpha * span);
    charge = c_eq * drive * (1 - decay * ($cos(omega_d * span) + alpha / omega_d * $sin(omega_d * span)));
    current = drive / (omega_d * LInd) * decay * $sin(omega_d * span);
    peak_time = $atan(omega_d / alpha) / omega_d;
    if (span < peak_time) peak = current;
    else peak = drive / (omega_d * LInd) * $exp(-alpha * peak_time) * $sin(omega_d * peak_time);
    lx_charge = CLx * drive;

    draw_reservoir(charge + lx_charge, shot_res_energy);
    draw_reservoir(gate_charge, controller_res_energy);
    feed_buffer(charge + lx_charge);

    freewheel_charge = 0.0;
    if (current > 0) begin
      drop = v_buf + freewheel_v;
      freewheel_time = LInd / RInd * $ln(1 + current * RInd / drop);
      freewheel_charge = (LInd * current - drop * freewheel_time) / RInd;
      feed_buffer(freewheel_charge);
    end

    shots++;
    last_peak = peak;
  endtask

endmodule
