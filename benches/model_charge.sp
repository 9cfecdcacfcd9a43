detector and pump from release at one skew, with vctrl held or stepped
* include.sp sets the corner, the circuits, vlock, the code, release, stop, the reference source vsrc, the
* feedback source vfb at the run's skew and the source vc of the pump's vctrl, held at vlock or stepped
.include include.sp
.csparam wire_used={wire}

* both inputs through equal drivers and loop buffers, then detector, pump and the pump's own bias and preset
.subckt comparison src fb start ready up dn vctrl icode0 icode1 icode2 icode3 vdd vss
xdrive_ref vss vdd src a INVx2_ASAP7_75t_R
xdrive_fb vss vdd fb b INVx2_ASAP7_75t_R
xloop_ref a ck_ref vdd vss phase_buffer
xloop_fb b ck_fb vdd vss phase_buffer
xpfd ck_ref ck_fb start ready up upb dn dnb vdd vss pfd
xbias vctrl vbp vbn pump_p pump_n vdd vss bias
xtop vt vdd vss vtop
xcp up upb dn dnb icode0 icode1 icode2 icode3 ready vctrl vt pump_p pump_n vdd vss charge_pump
Cw_a a vss {wire*cscale}
Cw_b b vss {wire*cscale}
Cw_ck_ref ck_ref vss {wire*cscale}
Cw_ck_fb ck_fb vss {wire*cscale}
Cw_ready ready vss {wire*cscale}
Cw_up up vss {wire*cscale}
Cw_upb upb vss {wire*cscale}
Cw_dn dn vss {wire*cscale}
Cw_dnb dnb vss {wire*cscale}
Cw_vbp vbp vss {wire*cscale}
Cw_vbn vbn vss {wire*cscale}
Cw_pump_p pump_p vss {wire*cscale}
Cw_pump_n pump_n vss {wire*cscale}
Cw_vt vt vss {wire*cscale}
.ends comparison

vsupply vdd 0 {vdd}
vi0 i0 0 {icode0*vdd}
vi1 i1 0 {icode1*vdd}
vi2 i2 0 {icode2*vdd}
vi3 i3 0 {icode3*vdd}

* start low holds the pump's matching loop in its idle state until release
vstart start 0 pwl(0 0 {release} 0 {release+20p} {vdd})

* vctrl held at {vlock}, or stepped, through its own source, which reads the pump's charge; on a loop capacitor
* the runs at the three skews part by up to 40 mV and the comparisons are no longer alike
x src fb start ready up dn c i0 i1 i2 i3 vdd 0 comparison
Cw_start start 0 {wire*cscale}

* the operating point fails at ff_cold unless it holds the drivers and the bias (initial conditions in include.sp)
.ic v(x.a)={vdd} v(x.b)={vdd} v(x.ck_ref)={vdd} v(x.ck_fb)={vdd}

* rshunt finds the operating point at ss and -40 C and at ff_cold with slow passives
.options method=trap reltol=1e-4 rshunt=1e9
.tran 1p {stop} 0 1p
.control
set wr_vecnames
set wr_singlescale
save v(up) v(dn) v(ready) i(vc)
run
rusage all
wrdata model_charge.txt v(up) v(dn) v(ready) i(vc)
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
