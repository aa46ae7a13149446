* Escli shot path for the shot benches

* The sequencer reads WIN_IN and TON_IN; a bench joins them to WIN_DONE and TON_DONE,
* or ties one low to show the fallback when a timer never ends.
.subckt shot_harness VDD VBENCH VRES LX VREF IBIAS CLK PD WIN_DONE WIN_IN TON_DONE TON_IN FIRE SWITCH_GATE VFL

* bias, rail and sequencer supply
Xbias VDD 0 IBIAS PD NB PB PB2 escli_bias
Xrail VRES VFL NB ARMED_ISO 0 RAIL_OK escli_rail
Xheader VDD VDDL PD escli_header

* hold, isolation and sequencer
Xaon VDD 0 CLK PD HOLD SAMPLE_RAW STROBE_RAW FIRE_RAW ARMED_RAW WIN_IN SAMPLE STROBE FIRE
+ ARMED_ISO escli_aon
Xlogic VDDL 0 CLK HOLD WIN_IN DECIDED ABOVE ABOVE TON_IN TMAX_DONE
+ SAMPLE_RAW STROBE_RAW FIRE_RAW ARMED_RAW escli_logic

* comparators stand-in
* Both thresholds read above, tied by a kit cell. DECIDED follows STROBE through a kit
* delay cell, as a latch would answer a few nanoseconds after its strobe.
Xtie 0 0 VDD VDD ABOVE TIE_LOW sky130_fd_sc_hd__conb_1
Xdecide STROBE 0 0 VDD VDD DECIDED sky130_fd_sc_hd__dlygate4sd3_1

* timers
Xwin VDD 0 PB VREF SAMPLE WIN_DONE escli_window
Xontime VDD 0 PB VREF FIRE TON_DONE escli_ontime
Xontime_max VDD 0 PB2 VREF FIRE TMAX_DONE escli_ontime_max

* switch
Xls_switch VDD 0 VRES VFL FIRE HOLD SWITCH_GATE RAIL_OK VFL escli_level_shifter
Xpower VRES VFL SWITCH_GATE LX 0 RAIL_OK escli_power_stage
.ends shot_harness
