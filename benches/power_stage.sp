Escli power stage, one 4.1 us shot from 10 V into the buffer at 1.6 V

* supplies and bias
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 1
Cvdd vdd 0 100p
Inb 0 nb 10n
Xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cnb nb 0 50f

* reservoir, 10 nF at 10 V
Vres res_src 0 10
Rres res_src vres 100k
Cres vres 0 10n

* logic inputs through kit buffers
Vfire fire_src 0 pulse(0 {vdd} 2u 1n 1n 4.1u 100u)
Xbfire fire_src 0 0 vdd vdd fire sky130_fd_sc_hd__buf_2
Vhold hold_src 0 0
Xbhold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
Varm arm_src 0 {vdd}
Xbarm arm_src 0 0 vdd vdd armed sky130_fd_sc_hd__buf_2

* rail, shifter and stage; Vfm carries every charge the shifter and stage put into VFL
Xrail vres vfl_rail nb armed 0 rail_ok escli_rail
Vfm vfl_rail vfl 0
Xls vdd 0 vres vfl fire hold gate rail_ok vfl escli_level_shifter
Xps vres vfl gate lx 0 rail_ok escli_power_stage

* inductor and buffer
Lout lx lxr 15m
Rout lxr buf 60
Cbuf buf 0 100n

.ic v(vres)=10 v(buf)=1.6 v(xls.lb)=10
.ic v(lx)=1.6 v(lxr)=1.6

.options method=gear
.control
set num_threads=1
save gate lx vfl vres rail_ok xls.dr xls.ds xls.la xls.lb xls.reset xls.set xls.cut xps.d1 xps.mid xps.sg
+ xps.nw xps.cut xps.guard i(lout) i(vfm) v(fire) xls.k xls.pk xls.dk xls.ms xls.mt buf
tran 2n 24u 0 5n

* peak and switch resistance at the peak
let il = i(lout)
meas tran ipk max il from=1u to=24u
let ilate = ipk*0.99
meas tran tpk when il=ilate rise=1
let drop = v(vres)-v(lx)
meas tran vpk find drop at=tpk
let ps_peak_ma = ipk*1e3
let ps_ron_ohm = vpk/ilate

* net charge into VFL over the whole shot, gate charge and shoot-through together
* After the freewheel LX rings about the buffer, and the cascode's gate capacitance moves
* about 0.7 pC in and out of VFL with it, so the charge is read where LX first returns to
* the buffer's level, as it was before the shot.
meas tran freewheel_end when v(lx)=0 rise=1 from=7u
let lx_over_buf = v(lx) - v(buf)
meas tran shot_end when lx_over_buf=0 rise=1 from=freewheel_end
meas tran qvfl integ i(vfm) from=1u to=shot_end
let ps_vfl_charge_pc = -qvfl*1e12

* freewheel
meas tran lxmin min v(lx) from=6.2u to=24u
let ps_freewheel_v = lxmin

* every 5 V device of the stage and its shifter
let worst_vgs = 0
let worst_vds = 0
let vgs = vecmax(abs(v(gate)-v(vres)))
let vds = vecmax(abs(v(xps.d1)-v(vres)))
echo ps XB1P vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(gate)-v(vfl)))
let vds = vecmax(abs(v(xps.d1)-v(vfl)))
echo ps XB1N vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(xps.d1)-v(xps.nw)))
let vds = vecmax(abs(v(xps.sg)-v(xps.nw)))
echo ps XB2P vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(xps.d1)-v(xps.cut)))
let vds = vecmax(abs(v(xps.sg)-v(xps.cut)))
echo ps XB2N vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(rail_ok)-v(vfl)))
let vds = vecmax(abs(v(xps.cut)-v(vfl)))
echo ps XB2S vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(xps.mid)-v(xps.guard)))
let vds = vecmax(abs(v(xps.guard)-v(vfl)))
echo ps XG1 vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(vfl)-v(xps.mid)))
let vds = vecmax(abs(v(xps.guard)-v(vfl)))
echo ps XG2 vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(xps.guard)-v(vres)))
let vds = vecmax(abs(v(xps.nw)-v(vres)))
echo ps XW1 vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(vres)-v(xps.guard)))
let vds = vecmax(abs(v(xps.nw)-v(xps.guard)))
echo ps XW2 vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(xps.sg)-v(vres)))
let vds = vecmax(abs(v(xps.nw)-v(vres)))
echo ps XW3 vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(xps.sg)-v(vres)))
let vds = vecmax(abs(v(xps.mid)-v(vres)))
echo ps XSW vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(vfl)-v(xps.mid)))
let vds = vecmax(abs(v(lx)-v(xps.mid)))
echo ps XCAS vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(xls.set)-0))
let vds = vecmax(abs(v(xls.ds)-0))
echo ls XDS vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(xls.reset)-0))
let vds = vecmax(abs(v(xls.dr)-0))
echo ls XDR vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(vfl)-v(xls.lb)))
let vds = vecmax(abs(v(xls.ds)-v(xls.lb)))
echo ls XKS vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(vfl)-v(xls.la)))
let vds = vecmax(abs(v(xls.dr)-v(xls.la)))
echo ls XKR vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(xls.lb)-v(xls.pk)))
let vds = vecmax(abs(v(xls.la)-v(xls.pk)))
echo ls XLP1 vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(xls.la)-v(vres)))
let vds = vecmax(abs(v(xls.lb)-v(vres)))
echo ls XLP2 vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(xls.lb)-v(vfl)))
let vds = vecmax(abs(v(xls.la)-v(vfl)))
echo ls XLN1 vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(xls.la)-v(xls.cut)))
let vds = vecmax(abs(v(xls.lb)-v(xls.cut)))
echo ls XLN2 vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(xls.la)-v(vres)))
let vds = vecmax(abs(v(gate)-v(vres)))
echo ls XOP vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(xls.la)-v(xls.cut)))
let vds = vecmax(abs(v(gate)-v(xls.cut)))
echo ls XON vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(rail_ok)-v(vfl)))
let vds = vecmax(abs(v(xls.cut)-v(vfl)))
echo ls XCUT vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(xls.k)-v(vres)))
let vds = vecmax(abs(v(xls.pk)-v(vres)))
echo ls XPK vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(vfl)-v(vres)))
let vds = vecmax(abs(v(xls.k)-v(vres)))
echo ls XKP vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(vfl)-v(xls.k)))
let vds = vecmax(abs(v(xls.dk)-v(xls.k)))
echo ls XKK vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(xls.set)-0))
let vds = vecmax(abs(v(xls.dk)-0))
echo ls XDK vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(xls.k)-v(xls.ms)))
let vds = vecmax(abs(v(xls.la)-v(xls.ms)))
echo ls XMR vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(xls.ms)-v(xls.mt)))
let vds = vecmax(abs(v(xls.ms)-v(xls.mt)))
echo ls XMD1 vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let vgs = vecmax(abs(v(xls.mt)-v(vfl)))
let vds = vecmax(abs(v(xls.mt)-v(vfl)))
echo ls XMD2 vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
* the freewheel device: LX is its source while it conducts
let vgs = vecmax(-v(lx))
let vds = vecmax(abs(v(lx)))
echo ps XFW vgs $&vgs vds $&vds
if vgs > worst_vgs
  let worst_vgs = vgs
end
if vds > worst_vds
  let worst_vds = vds
end
let ps_vds_max_v = worst_vds
let ps_vgs_max_v = worst_vgs

print ps_peak_ma ps_ron_ohm ps_vfl_charge_pc ps_freewheel_v ps_vds_max_v ps_vgs_max_v
.endc
.end
