eight phases of the loaded line at a fixed vctrl
* include.sp sets the corner, the circuits, the seed, vlock, band0..band2, stop, step, settle, armed, the
* reference source vsrc and the initial conditions
.include include.sp
.csparam wire_used={wire}
.csparam stop={stop}
.csparam step={step}
.csparam settle={settle}
.csparam keep={stop-2p}
.csparam armed={armed}
.csparam half={vdd/2}

vsupply vdd 0 {vdd}
vc vctrl 0 {vlock}
vb0 b0 0 {band0*vdd}
vb1 b1 0 {band1*vdd}
vb2 b2 0 {band2*vdd}
xbias vctrl vbp vbn pump_p pump_n vdd 0 bias
xmid mref vdd 0 midrail

* reference through the kit's inverter and the preamp
xdrive 0 vdd src ref INVx2_ASAP7_75t_R
xpre ref line twin vdd 0 preamp
xline line twin ck000 ck360 p045 p090 p135 p180 p225 p270 p315 p360 lb000 lb360 ab000 ab045 ab360 sclk mref
+ w1 w2 w3 w4 w5 w6 w7 w8 vbp vbn b0 b1 b2 vdd vdd 0 delay_line

* sampler loads, the detector inputs on the loop buffers, the arbiter's source legs on its buffers
Cs045 p045 0 {10f*cscale}
Cs090 p090 0 {10f*cscale}
Cs135 p135 0 {10f*cscale}
Cs180 p180 0 {10f*cscale}
Cs225 p225 0 {10f*cscale}
Cs270 p270 0 {10f*cscale}
Cs315 p315 0 {10f*cscale}
Cs360 p360 0 {10f*cscale}
Clb000 lb000 0 {wire*cscale}
Clb360 lb360 0 {wire*cscale}
Cab000 ab000 0 {16f*cscale}
Cab045 ab045 0 {16f*cscale}
Cab360 ab360 0 {16f*cscale}
Cw_ab000 ab000 0 {wire*cscale}
Cw_ab045 ab045 0 {wire*cscale}
Cw_ab360 ab360 0 {wire*cscale}

* stage current at half swing: in high leaves the second pmos stage pulling, in low the nmos
xup vdd up vbp vbn 0 0 0 vdd 0 delay_cell
vup up 0 {vdd/2}
xdown 0 down vbp vbn 0 0 0 vdd 0 delay_cell
vdown down 0 {vdd/2}

* the settle run powers the nominal line up from zero, since the whole line has no operating point at ff_cold,
* and keeps every node at its end; the other runs start from that state, held through the operating point, and
* end where p360 rises after armed
.options method=trap reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
if settle > 0
  tran 1p $&stop $&keep $&step uic
  wrdata state.txt all
else
  stop when time > $&armed when v(p360) > $&half
  tran 1p $&stop 0 $&step
  wrdata spacing.txt v(ck000) v(xline.ck045) v(xline.ck090) v(xline.ck135) v(xline.ck180) v(xline.ck225) v(xline.ck270) v(xline.ck315) v(ck360) v(p045) v(p090) v(p135) v(p180) v(p225) v(p270) v(p315) v(p360) i(vup) i(vdown) v(vbp) v(vbn) v(pump_p) v(pump_n) v(xbias.ref) v(xbias.ns) v(mref)
end
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
