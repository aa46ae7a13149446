// Escli always-on hold and isolation
//
// PD sets the four hold flops asynchronously. After PD falls a zero walks through them on alternate
// clock edges (rise, fall, rise, fall), so HOLD clears on the CLK fall after the second rise whatever
// the clock's level at release. The sequencer's supply has then been up for over a period, and it
// leaves reset half a period away from the rise on which it first samples. The nanoamp bias lines
// follow PD itself, so they have at least two periods to settle before that first sample. While HOLD is
// high every enable leaving the sequencer is forced low. HOLD's fall opens one preset sample of our own,
// ended by WIN_DONE, so the divider string floats at its level before the first sample that counts.

module escli_aon (
    input  logic clk,
    input  logic pd,
    output logic hold,
    input  logic sample_raw,
    input  logic strobe_raw,
    input  logic fire_raw,
    input  logic armed_raw,
    input  logic win_done,
    output logic sample,
    output logic strobe,
    output logic fire,
    output logic armed
);

  logic hold_first;
  logic hold_second;
  logic hold_third;

  // hold chain
  // Neighbouring flops take opposite clock edges, so none samples a neighbour as it changes.
  always_ff @(posedge clk or posedge pd)
    if (pd) hold_first <= 1'b1;
    else    hold_first <= 1'b0;

  always_ff @(negedge clk or posedge pd)
    if (pd) hold_second <= 1'b1;
    else    hold_second <= hold_first;

  always_ff @(posedge clk or posedge pd)
    if (pd) hold_third <= 1'b1;
    else    hold_third <= hold_second;

  always_ff @(negedge clk or posedge pd)
    if (pd) hold <= 1'b1;
    else    hold <= hold_third;

  // preset sample
  // The string floats between samples and a cold or long-held one starts far from its level, which
  // reads the reservoir about 10% low and would cost the wake a cycle. The preset runs in the half
  // period between HOLD's fall and the sequencer's first sample. A WIN_DONE that never comes leaves
  // the next CLK rise to end it. STROBE and FIRE stay blocked throughout.
  logic preset_window;
  logic preset_clock;
  logic preset;

  always_ff @(posedge win_done or posedge hold)
    if (hold) preset_window <= 1'b0;
    else      preset_window <= 1'b1;

  always_ff @(posedge clk or posedge hold)
    if (hold) preset_clock <= 1'b0;
    else      preset_clock <= 1'b1;

  assign preset = ~hold & ~preset_window & ~preset_clock;

  // isolation
  assign sample = (sample_raw & ~hold) | preset;
  assign strobe = strobe_raw & ~hold & ~preset;
  assign fire   = fire_raw & ~hold & ~preset;
  assign armed  = armed_raw & ~hold;

endmodule
