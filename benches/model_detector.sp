detector and pump at zero skew
.include include.sp
.csparam wire_used={wire}

* both inputs from one source through equal drivers and loop buffers
vsupply vdd 0 {vdd}
vstart start 0 {vdd}
xdrive_ref 0 vdd src a INVx2_ASAP7_75t_R
xdrive_fb 0 vdd src b INVx2_ASAP7_75t_R
xloop_ref a ck_ref vdd 0 phase_buffer
xloop_fb b ck_fb vdd 0 phase_buffer
xpfd ck_ref ck_fb start ready up upb dn dnb vdd 0 pfd
Cw_a a 0 {wire*cscale}
Cw_b b 0 {wire*cscale}
Cw_ck_ref ck_ref 0 {wire*cscale}
Cw_ck_fb ck_fb 0 {wire*cscale}
Cw_ready ready 0 {wire*cscale}
Cw_up up 0 {wire*cscale}
Cw_upb upb 0 {wire*cscale}
Cw_dn dn 0 {wire*cscale}
Cw_dnb dnb 0 {wire*cscale}

* pump at the code of icode0 to icode3 into vctrl held at {vlock}
vi0 i0 0 {icode0*vdd}
vi1 i1 0 {icode1*vdd}
vi2 i2 0 {icode2*vdd}
vi3 i3 0 {icode3*vdd}
vc vctrl 0 {vlock}
xbias vctrl vbp vbn pump_p pump_n vdd 0 bias
xtop vt vdd 0 vtop
xcp up upb dn dnb i0 i1 i2 i3 ready vctrl vt pump_p pump_n vdd 0 charge_pump
Cw_vbp vbp 0 {wire*cscale}
Cw_vbn vbn 0 {wire*cscale}
Cw_vt vt 0 {wire*cscale}

* the operating point fails at ff_cold unless it holds the drivers and the bias (initial conditions in include.sp)
.ic v(a)={vdd} v(b)={vdd} v(ck_ref)={vdd} v(ck_fb)={vdd}

* the reference source vsrc is written into include.sp
* rshunt finds the operating point at ss and -40 C and at ff_cold with slow passives
.options method=trap reltol=1e-4 rshunt=1e9
.tran 1p {stop} 0 1p
.control
set wr_vecnames
set wr_singlescale
run
rusage all
wrdata model_detector.txt v(up) v(dn) v(ready) i(vc)
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
