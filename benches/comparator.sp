Escli comparator decision time, ordering, offset and energy

* supplies and reference
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 1
Vbuf vbuf_src 0 {vdd}
Rbuf vbuf_src vbuf 1
Vref vref_src 0 0.9
Rref vref_src vref 10k

* INP through a copy of the tap's source network
* Vstep puts INP 20 mV above VREF for the first strobe and 20 mV below for the second
Vinp inp_a 0 0.9
Vstep inp_src inp_a pwl(0 20m 1.8u 20m 1.81u -20m)
Xsrc vdd inp_src inp 0 escli_refnet units=1.8
Xref vdd vref inn 0 escli_refnet units=1.8

* strobe through a kit buffer on its own supply, high from 0.5 to 1.5 us and 2.5 to 3.5 us
Vstrobe strobe_src 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 1u 2u)
Xb1 strobe_src 0 0 vbuf vbuf strobe sky130_fd_sc_hd__buf_2

Xdut vdd 0 inp inn strobe outp outn decided escli_comparator

* sequencer load
Cl1 outp 0 3f
Cl2 outn 0 3f
Cl3 decided 0 3f

* known output state
.ic v(outp)=0 v(outn)={vdd}

.control
set num_threads=1
save v(strobe) v(outp) v(outn) v(decided) v(vdd) i(vvdd)
tran 0.05n 4u 0 0.5n

* settled outputs are within 10% of a rail, DECIDED counts from 10%
meas tran vsup find v(vdd) at=0.4u
let level = vsup*0.9
set hi = "$&level"
let level = vsup*0.1
set lo = "$&level"
let level = vsup*0.5
set mid = "$&level"
meas tran ts1 when v(strobe)=$mid rise=1
meas tran ts2 when v(strobe)=$mid rise=2
meas tran td1 when v(decided)=$mid rise=1
meas tran td2 when v(decided)=$mid rise=2
meas tran tdl1 when v(decided)=$lo rise=1
meas tran tdl2 when v(decided)=$lo rise=2
meas tran top when v(outp)=$hi rise=1
meas tran ton when v(outn)=$lo fall=1
meas tran top2 when v(outp)=$lo fall=1
meas tran ton2 when v(outn)=$hi rise=1
meas tran ivdd_avg avg i(vvdd) from=0.4u to=2.4u
meas tran ivdd_idle avg i(vvdd) from=2u to=2.4u
let last1 = top
if ton > top
  let last1 = ton
end
let last2 = top2
if ton2 > top2
  let last2 = ton2
end
let order1 = tdl1 - last1
let order2 = tdl2 - last2
let cmp_order_ns = order1*1e9
if order2 < order1
  let cmp_order_ns = order2*1e9
end
let cmp_decide_ns = (td1 - ts1)*1e9
if td2 - ts2 > td1 - ts1
  let cmp_decide_ns = (td2 - ts2)*1e9
end
let cmp_energy_fj = -ivdd_avg*vsup*2u*1e15

* DECIDED's fall after STROBE's, which the flow's constraints take as the comparator's reset
meas tran tsf1 when v(strobe)=$mid fall=1
meas tran tdf1 when v(decided)=$mid fall=1
let cmp_reset_ns = (tdf1 - tsf1)*1e9
print cmp_decide_ns cmp_order_ns cmp_energy_fj cmp_reset_ns

* offset by bisection on INP, first strobe only
* results cross from each run's plot to the const plot through a shell variable
set vhalf = "$&vsup"
setplot const
let vhalf = $vhalf/2
let low = -0.05
let high = 0.05
let k = 0
while k < 12
  let mid = (low + high)/2
  alter vinp dc = 0.88 + mid
  tran 0.05n 1.45u 0 0.5n
  meas tran vout find v(outp) at=1.45u
  set vo = "$&vout"
  setplot const
  if $vo > vhalf
    let high = mid
  else
    let low = mid
  end
  let k = k + 1
end
let cmp_offset_mv = (low + high)/2*1000
print cmp_offset_mv
.endc
.end
