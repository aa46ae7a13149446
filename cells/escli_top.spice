* Escli energy-shot macro

.subckt escli_top VDD VSS VRES LX CLK VREF IBIAS PD ARMED

* power-on reset, joined with PD for each of its consumers
Xpor VDD VSS POR escli_por
Xpd_int PD POR VSS VSS VDD VDD PD_INT sky130_fd_sc_hd__or2_1

* bias, floating rail and sequencer supply
Xbias VDD VSS IBIAS PD_INT NB PB PB2 escli_bias
Xrail VRES VFL NB ARMED_ISO VSS RAIL_OK escli_rail
Xheader VDD VDDL PD_INT escli_header

* always-on hold and isolation, sequencer
Xaon VDD VSS CLK PD_INT HOLD SAMPLE_RAW STROBE_RAW FIRE_RAW ARMED_RAW WIN_DONE SAMPLE STROBE FIRE
+ ARMED_ISO escli_aon
Xlogic VDDL VSS CLK HOLD WIN_DONE DECIDED ABOVE_HI ABOVE_LO TON_DONE TMAX_DONE
+ SAMPLE_RAW STROBE_RAW FIRE_RAW ARMED_RAW escli_logic

* reservoir sampling
Xls_div VDD VSS VRES VFL SAMPLE HOLD DIV_GATE RAIL_OK escli_sample_shifter
Xdiv VDD VRES DIV_GATE SAMPLE TAP_HI TAP_LO VSS escli_divider
Xwin VDD VSS PB VREF SAMPLE WIN_DONE escli_window

* window comparator
* Each reference network copies its tap's source impedance, so kickback is common mode.
Xref_hi VDD VREF REF_HI VSS escli_refnet units=1.8
Xref_lo VDD VREF REF_LO VSS escli_refnet units=2.55
Xcmp_hi VDD VSS TAP_HI REF_HI STROBE ABOVE_HI BELOW_HI DECIDED_HI escli_comparator
Xcmp_lo VDD VSS TAP_LO REF_LO STROBE ABOVE_LO BELOW_LO DECIDED_LO escli_comparator
Xdecided DECIDED_HI DECIDED_LO VSS VSS VDD VDD DECIDED sky130_fd_sc_hd__and2_1

* shot timing
Xontime VDD VSS PB VREF FIRE TON_DONE escli_ontime
Xontime_max VDD VSS PB2 VREF FIRE TMAX_DONE escli_ontime_max

* switch
Xls_switch VDD VSS VRES VFL FIRE HOLD SWITCH_GATE RAIL_OK VFL escli_level_shifter
Xpower VRES VFL SWITCH_GATE LX VSS RAIL_OK escli_power_stage

* ARMED pin driver
Xarmed ARMED_ISO VSS VSS VDD VDD ARMED sky130_fd_sc_hd__buf_2

* wire loads
Cw_decided DECIDED VSS 3f
Cw_armed ARMED_ISO VSS 5f
Cw_hold HOLD VSS 8f
Cw_vfl VFL VSS 20f
.ends escli_top
