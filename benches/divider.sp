Escli divider settling and charge per window at 9 V

* reservoir at 9 V, 10 nF behind 100 ohm
Vres res_src 0 9
Rres res_src res 100
Cres res 0 10n
* ammeter into the divider
Vmeas res vres 0

* switch gate from VRES to VRES-4.5 V through 10 kohm, on from 1.0 to 3.25 us
* (the window timer strobes the latches at 3.2 us and the decision turns the string off)
Vgate gate_src vres dc 0 pwl(0 0 1u 0 1.01u -4.5 3.25u -4.5 3.26u 0)
Rgate gate_src gate 10k

* supplies, reference and strobe at the end of the window
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 1
Vref vref_src 0 0.9
Rref vref_src vref 10k
Vstrobe strobe_src 0 pwl(0 0 3.2u 0 3.2002u {vdd} 3.5u {vdd} 3.5002u 0)
Xb1 strobe_src 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

Xdut vres gate tap_hi tap_lo 0 escli_divider

* tap loads: the two comparators with their reference networks
Xrhi vref inn_hi 0 escli_refnet units=1.8
Xrlo vref inn_lo 0 escli_refnet units=2.55
Xchi vdd 0 tap_hi inn_hi strobe above_hi outn_hi dec_hi escli_comparator
Xclo vdd 0 tap_lo inn_lo strobe above_lo outn_lo dec_lo escli_comparator
.ic v(above_hi)=0 v(outn_hi)={vdd} v(above_lo)=0 v(outn_lo)={vdd}

.control
set num_threads=1
save v(strobe) v(gate) v(vres) v(tap_hi) v(tap_lo) v(inn_hi) v(inn_lo) v(xdut.top) i(vmeas) v(above_hi) v(above_lo)
tran 2n 6u 0 10n

* operating point before the window: string off and discharged
meas tran top_off find v(xdut.top) at=0.5u
meas tran hi_off find v(tap_hi) at=0.5u
meas tran gate_t when v(gate)=6.75 fall=1
let tsample = gate_t + 2u
set ts = "$&tsample"
meas tran hi_at find v(tap_hi) at=$ts
meas tran lo_at find v(tap_lo) at=$ts
meas tran charge integ i(vmeas) from=0.5u to=6u
let vgs_sw = v(vres) - v(gate)
let vds_sw = v(vres) - v(xdut.top)
meas tran vgs_max max vgs_sw from=0 to=6u
meas tran vds_max max vds_sw from=0 to=6u

* kickback left as differential error while the latches integrate, up to 2 ns after STROBE
meas tran t_strobe when v(strobe)=0.9 rise=1
let t_kick = t_strobe + 2n
set tk = "$&t_kick"
let diff_hi = v(tap_hi) - v(inn_hi)
let diff_lo = v(tap_lo) - v(inn_lo)
meas tran dhi0 find diff_hi at=3.19u
meas tran dlo0 find diff_lo at=3.19u
let kick_hi = abs(diff_hi - dhi0)
let kick_lo = abs(diff_lo - dlo0)
meas tran kick_hi_max max kick_hi from=3.19u to=$tk
meas tran kick_lo_max max kick_lo from=3.19u to=$tk
set kick_hi = "$&kick_hi_max"
set kick_lo = "$&kick_lo_max"
set hi_at = "$&hi_at"
set lo_at = "$&lo_at"
set charge = "$&charge"
set top_off = "$&top_off"
set vgs_max = "$&vgs_max"
set vds_max = "$&vds_max"

* final tap values from the operating point with the switch on
alter vgate dc = -4.5
op
let hi_final = v(tap_hi)
let lo_final = v(tap_lo)
let top_on = v(xdut.top)
print hi_final lo_final top_on
let tap_hi_settle_pct = $hi_at/hi_final*100
let tap_lo_settle_pct = $lo_at/lo_final*100
let divider_charge_pc = $charge*1e12
let divider_energy_pj = $charge*9*1e12
print tap_hi_settle_pct tap_lo_settle_pct divider_charge_pc divider_energy_pj
echo "string off before the window: top at $top_off V"
echo "switch: vgs max $vgs_max V, vds max $vds_max V"
let kick_hi_mv = $kick_hi*1000
let kick_lo_mv = $kick_lo*1000
print kick_hi_mv kick_lo_mv
.endc
.end
