* The cells of bench thresholds
* escli_rail, extracted by Magic
.subckt escli_rail VRES VFL NB ARMED VSS RAIL_OK
.ends
* escli_bias
.subckt escli_bias VDD VSS IBIAS PD NB PB PB2
.ends
