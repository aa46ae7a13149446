Escli divider settling and charge per window at 9 V

* reservoir at 9 V, 10 nF behind 100 ohm
Vres res_src 0 9
Rres res_src res 100
Cres res 0 10n
* ammeter into the divider
Vmeas res vres 0

* The string starts settled with both switches on, which is the state the operating point
* finds without an .ic, then floats from 0.1 us to 10 us as it does between samples, and the
* window opens at 10 us. The comparators strobe at 12.2 us, and the decision opens both
* switches and ends the strobe at 12.25 us, as the sequencer does.
* top gate from VRES to VRES-4.5 V through 10 kohm
Vgate gate_src vres dc 0 pwl(0 -4.5 0.1u -4.5 0.11u 0 10u 0 10.01u -4.5 12.25u -4.5 12.26u 0)
Rgate gate_src gate 10k

* supplies, reference, sample and strobe
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 1
Vref vref_src 0 0.9
Rref vref_src vref 10k
Vsample sample_src 0 pwl(0 {vdd} 0.1u {vdd} 0.1002u 0 10u 0 10.0002u {vdd} 12.25u {vdd} 12.2502u 0)
Xb0 sample_src 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
Vstrobe strobe_src 0 pwl(0 0 12.2u 0 12.2002u {vdd} 12.25u {vdd} 12.2502u 0)
Xb1 strobe_src 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

Xdut vdd vres gate sample tap_hi tap_lo 0 escli_divider

* tap loads: the two comparators with their reference networks
Xrhi vdd vref inn_hi 0 escli_refnet units=1.8
Xrlo vdd vref inn_lo 0 escli_refnet units=2.55
Xchi vdd 0 tap_hi inn_hi strobe above_hi outn_hi dec_hi escli_comparator
Xclo vdd 0 tap_lo inn_lo strobe above_lo outn_lo dec_lo escli_comparator
.ic v(above_hi)=0 v(outn_hi)={vdd} v(above_lo)=0 v(outn_lo)={vdd}

.control
set num_threads=1
save v(strobe) v(gate) v(sample) v(vres) v(tap_hi) v(tap_lo) v(inn_hi) v(inn_lo) v(xdut.top) v(xdut.bottom)
+ v(xdut.string_hi) v(xdut.string_lo) i(vmeas) v(above_hi) v(above_lo)
tran 2n 14u 0 10n

* final values from the operating point, switches on
* At 9 V TAP_LO sits above its guard's clamp at slow, so its settling is read on the string side.
meas tran hi_final find v(tap_hi) at=0
meas tran lo_final find v(xdut.string_lo) at=0
meas tran float_v find v(xdut.string_hi) at=9.9u
meas tran float_top_v find v(xdut.top) at=9.9u
meas tran gate_t when v(gate)=6.75 fall=1
let tsample = gate_t + 2u
set ts = "$&tsample"
meas tran hi_at find v(tap_hi) at=$ts
meas tran lo_at find v(xdut.string_lo) at=$ts
meas tran charge integ i(vmeas) from=0.05u to=14u
let vgs_sw = v(vres) - v(gate)
let vds_sw = v(vres) - v(xdut.top)
meas tran vgs_max max vgs_sw from=0 to=14u
meas tran vds_max max vds_sw from=0 to=14u
meas tran vds_bottom_max max v(xdut.bottom) from=0 to=14u
* comparator inputs behind the guards, highest over the run
meas tran tap_hi_max max v(tap_hi) from=0 to=14u
meas tran tap_lo_max max v(tap_lo) from=0 to=14u

* kickback left as differential error while the latches integrate, up to 2 ns after STROBE
meas tran t_strobe when v(strobe)=0.9 rise=1
let t_kick = t_strobe + 2n
set tk = "$&t_kick"
let diff_hi = v(tap_hi) - v(inn_hi)
let diff_lo = v(tap_lo) - v(inn_lo)
meas tran dhi0 find diff_hi at=12.19u
meas tran dlo0 find diff_lo at=12.19u
let kick_hi = abs(diff_hi - dhi0)
let kick_lo = abs(diff_lo - dlo0)
meas tran kick_hi_max max kick_hi from=12.19u to=$tk
meas tran kick_lo_max max kick_lo from=12.19u to=$tk

let tap_hi_settle_pct = hi_at/hi_final*100
let tap_lo_settle_pct = lo_at/lo_final*100
let divider_charge_pc = charge*1e12
let divider_energy_pj = charge*9*1e12
print tap_hi_settle_pct tap_lo_settle_pct divider_charge_pc divider_energy_pj
print float_v float_top_v vgs_max vds_max vds_bottom_max tap_hi_max tap_lo_max
let kick_hi_mv = kick_hi_max*1000
let kick_lo_mv = kick_lo_max*1000
print kick_hi_mv kick_lo_mv
.endc
.end
