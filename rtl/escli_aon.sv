// Escli always-on hold and isolation
//
// PD sets both hold flops asynchronously. After PD falls the first CLK rise clears the first flop and
// the second rise clears the second, which is HOLD, so the sequencer's supply has settled for a whole
// period before it leaves reset. While HOLD is high every enable leaving the sequencer is forced low.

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

  // hold chain
  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      hold_first <= 1'b1;
      hold       <= 1'b1;
    end else begin
      hold_first <= 1'b0;
      hold       <= hold_first;
    end

  // isolation
  assign sample = sample_raw & ~hold;
  assign strobe = strobe_raw & ~hold;
  assign fire   = fire_raw & ~hold;
  assign armed  = armed_raw & ~hold;

endmodule
