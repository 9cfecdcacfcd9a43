selftest, the line and the twin path at a held vctrl

.include include.sp
.csparam wire_used={wire}
.include stimulus.sp
.csparam stop={stop}

vsupply vdd 0 {vdd}
vc vctrl 0 {vctrl}
vb0 b0 0 {band0*vdd}
vb1 b1 0 {band1*vdd}
vb2 b2 0 {band2*vdd}
xbias vctrl vbp vbn pump_p pump_n vdd 0 bias
xmid mref vdd 0 midrail

* reference through the kit's inverter
xdrive 0 vdd src ref INVx2_ASAP7_75t_R
xpre ref line twin vdd 0 preamp
xline line twin ck000 ck360 p045 p090 p135 p180 p225 p270 p315 p360 lb000 lb360 ab000 ab045 ab360 sclk mref w1 w2 w3 w4 w5 w6 w7 w8 vbp vbn b0 b1 b2 vdd vdd 0 delay_line

* sampler loads, detector inputs, the arbiter's source legs, retiming flop inputs
Cs045 p045 0 {10f*cscale}
Cs090 p090 0 {10f*cscale}
Cs135 p135 0 {10f*cscale}
Cs180 p180 0 {10f*cscale}
Cs225 p225 0 {10f*cscale}
Cs270 p270 0 {10f*cscale}
Cs315 p315 0 {10f*cscale}
Cs360 p360 0 {10f*cscale}
Cl000 lb000 0 {2f*cscale}
Cl360 lb360 0 {2f*cscale}
Cab000 ab000 0 {16f*cscale}
Cab045 ab045 0 {16f*cscale}
Cab360 ab360 0 {16f*cscale}
Cw_ab000 ab000 0 {wire*cscale}
Cw_ab045 ab045 0 {wire*cscale}
Cw_ab360 ab360 0 {wire*cscale}
Cw1 w1 0 {0.5f*cscale}
Cw2 w2 0 {0.5f*cscale}
Cw3 w3 0 {0.5f*cscale}
Cw4 w4 0 {0.5f*cscale}
Cw5 w5 0 {0.5f*cscale}
Cw6 w6 0 {0.5f*cscale}
Cw7 w7 0 {0.5f*cscale}
Cw8 w8 0 {0.5f*cscale}

* source stepping with a 100 mohm shunt on every node (10 na at most) reaches the operating point of the
* whole line at every corner, where gmin stepping stalls on bank nodes behind open switches
.options method=trap reltol=1e-4 rshunt=1e8 gminsteps=0
.control
set wr_vecnames
set wr_singlescale
tran 1p $&stop 0 1p
wrdata selftest.txt v(ck000) v(xline.ck045) v(xline.ck090) v(xline.ck135) v(xline.ck180) v(xline.ck225) v(xline.ck270) v(xline.ck315) v(ck360) v(sclk) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) v(w8)
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
