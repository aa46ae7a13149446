// Escli always-on hold and isolation
//
// PD sets the four hold flops asynchronously. After PD falls a zero walks through them on alternate
// clock edges (rise, fall, rise, fall), so HOLD clears on the CLK fall after the second rise whatever
// the clock's level at release. The sequencer's supply has then been up for over a period, and it
// leaves reset half a period away from the rise on which it first samples. The nanoamp bias lines
// follow PD itself, so they have at least two periods to settle before that first sample. While HOLD is
// high every enable leaving the sequencer is forced low.

module escli_aon (
    input  logic clk,
    input  logic pd,
    output logic hold,
    input  logic sample_raw,
    input  logic strobe_raw,
    input  logic fire_raw,
    input  logic armed_raw,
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

  // isolation
  assign sample = sample_raw & ~hold;
  assign strobe = strobe_raw & ~hold;
  assign fire   = fire_raw & ~hold;
  assign armed  = armed_raw & ~hold;

endmodule
