// Escli shot sequencer
//
// We sample the reservoir once per clock period and fire at most one shot per period. There is no
// fast clock, so each flop is clocked by the event it waits for. CLK toggles SAMPLE, WIN_DONE raises
// STROBE, and the rising edge of DECIDED clears SAMPLE and with it STROBE. The falling edge of DECIDED
// takes the episode state from both comparators into armed and FIRE together, and TON_DONE, TMAX_DONE
// or the next SAMPLE clear FIRE asynchronously.

module escli_sequencer (
    input  logic clk,
    input  logic hold,
    input  logic win_done,
    input  logic decided,
    input  logic above_hi,
    input  logic above_lo,
    input  logic ton_done,
    input  logic tmax_done,
    output logic sample,
    output logic strobe,
    output logic fire,
    output logic armed
);

  logic sample_clear;
  logic strobe_clear;
  logic fire_clear;
  logic armed_next;

  assign sample_clear = hold | decided;
  assign strobe_clear = hold | ~sample;
  assign fire_clear   = hold | ton_done | tmax_done | (sample & ~win_done);

  // sample window
  // A SAMPLE still high at the next edge had no decision, so the edge ends it instead.
  always_ff @(posedge clk or posedge sample_clear)
    if (sample_clear) sample <= 1'b0;
    else              sample <= ~sample;

  // strobe
  always_ff @(posedge win_done or posedge strobe_clear)
    if (strobe_clear) strobe <= 1'b0;
    else              strobe <= sample;

  // episode state
  // DECIDED is high for only 0.7 to 2 ns, so armed and FIRE both take the next state on its
  // fall. The comparator outputs have settled before its rise, and armed's own loop spans a
  // whole period.
  assign armed_next = (armed | above_hi) & above_lo;

  always_ff @(negedge decided or posedge hold)
    if (hold) armed <= 1'b0;
    else      armed <= armed_next;

  // shot
  // FIRE's period clear is the sample window before WIN_DONE, so it is released well before
  // DECIDED rises and a FIRE left high by a stuck timer still ends at the next CLK rise.
  always_ff @(negedge decided or posedge fire_clear)
    if (fire_clear) fire <= 1'b0;
    else            fire <= armed_next;

endmodule
