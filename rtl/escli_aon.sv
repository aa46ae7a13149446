// Escli always-on hold and isolation
//
// PD sets the three hold flops asynchronously. After PD falls a zero walks through them on alternate
// clock edges (rise, fall, rise), so HOLD clears on the second CLK rise after PD falls whatever the
// clock's level at release, and the sequencer's supply has settled for a whole period before it leaves
// reset. While HOLD is high every enable leaving the sequencer is forced low.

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
  logic hold_middle;

  // hold chain
  // Neighbouring flops take opposite clock edges, so none samples a neighbour as it changes.
  always_ff @(posedge clk or posedge pd)
    if (pd) hold_first <= 1'b1;
    else    hold_first <= 1'b0;

  always_ff @(negedge clk or posedge pd)
    if (pd) hold_middle <= 1'b1;
    else    hold_middle <= hold_first;

  always_ff @(posedge clk or posedge pd)
    if (pd) hold <= 1'b1;
    else    hold <= hold_middle;

  // isolation
  assign sample = sample_raw & ~hold;
  assign strobe = strobe_raw & ~hold;
  assign fire   = fire_raw & ~hold;
  assign armed  = armed_raw & ~hold;

endmodule
