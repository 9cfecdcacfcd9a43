detector and charge pump at zero skew
.include include.sp
.csparam wire_used={wire}

* supply, start and a 2 ghz reference from a 15 ps edge
vsupply vdd 0 {vdd}
vstart start 0 pwl(0 0 100p 0 120p {vdd})
vclock source 0 pwl(0 0 50p 0 65p {vdd} 300p {vdd} 315p 0 550p 0) r=50p

* codes
vcode0 icode0 0 {icode0*vdd}
vcode1 icode1 0 {icode1*vdd}
vcode2 icode2 0 {icode2*vdd}
vcode3 icode3 0 {icode3*vdd}

* reference and feedback taps, each with its own driver and loop buffer
xdrive_ref 0 vdd source tap000 INVx2_ASAP7_75t_R
xdrive_fb 0 vdd source tap360 INVx2_ASAP7_75t_R
xlb000 tap000 lb000 vdd 0 phase_buffer
xlb360 tap360 lb360 vdd 0 phase_buffer

* detector, pump, bias and preset
xpfd lb000 lb360 start ready up upb dn dnb vdd 0 pfd
xcp up upb dn dnb icode0 icode1 icode2 icode3 ready vctrl vt pump_p pump_n vdd 0 charge_pump
xbias vctrl vbp vbn pump_p pump_n vdd 0 bias
xvtop vt vdd 0 vtop

* vctrl held at the test voltage, so its current is the pump's net charge
vctrl vctrl 0 {vc}

Cw_tap000 tap000 0 {wire*cscale}
Cw_tap360 tap360 0 {wire*cscale}
Cw_lb000 lb000 0 {wire*cscale}
Cw_lb360 lb360 0 {wire*cscale}
Cw_up up 0 {wire*cscale}
Cw_upb upb 0 {wire*cscale}
Cw_dn dn 0 {wire*cscale}
Cw_dnb dnb 0 {wire*cscale}
Cw_vt vt 0 {wire*cscale}

* 1 gohm from every node gives the detector's dynamic nodes a dc path for the operating point at ff_cold
.options method=trap reltol=1e-4 rshunt=1e9
.csparam stop={stop}
.control
set wr_vecnames
set wr_singlescale
tran 1p $&stop 0 1p
wrdata pump.txt i(vctrl) v(up) v(dn) v(ready) v(lb000)
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
