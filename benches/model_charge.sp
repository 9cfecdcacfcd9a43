detector and pump from release, at three skews, and a fourth whose vctrl steps
* include.sp sets the corner, the circuits, vlock, the code, release, stop, the reference source vsrc, the
* feedback sources vfb0 to vfb3, each at its own skew, and vc3, the fourth pump's vctrl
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

* vctrl of each pump held at {vlock} through its own source, which reads the pump's charge; on a loop capacitor
* the three vctrl part by up to 40 mV over the run and the comparisons are no longer alike
vc0 c0 0 {vlock}
vc1 c1 0 {vlock}
vc2 c2 0 {vlock}
x0 src fb0 start ready0 up0 dn0 c0 i0 i1 i2 i3 vdd 0 comparison
x1 src fb1 start ready1 up1 dn1 c1 i0 i1 i2 i3 vdd 0 comparison
x2 src fb2 start ready2 up2 dn2 c2 i0 i1 i2 i3 vdd 0 comparison
x3 src fb3 start ready3 up3 dn3 c3 i0 i1 i2 i3 vdd 0 comparison
Cw_start start 0 {wire*cscale}

* the operating point fails at ff_cold unless it holds the drivers and the bias (initial conditions in include.sp)
.ic v(x0.a)={vdd} v(x0.b)={vdd} v(x0.ck_ref)={vdd} v(x0.ck_fb)={vdd}
.ic v(x1.a)={vdd} v(x1.b)={vdd} v(x1.ck_ref)={vdd} v(x1.ck_fb)={vdd}
.ic v(x2.a)={vdd} v(x2.b)={vdd} v(x2.ck_ref)={vdd} v(x2.ck_fb)={vdd}
.ic v(x3.a)={vdd} v(x3.b)={vdd} v(x3.ck_ref)={vdd} v(x3.ck_fb)={vdd}

* rshunt finds the operating point at ss and -40 C and at ff_cold with slow passives
.options method=trap reltol=1e-4 rshunt=1e9
.tran 1p {stop} 0 1p
.control
set wr_vecnames
set wr_singlescale
save v(up0) v(dn0) v(up1) v(dn1) v(up2) v(dn2) v(ready0) i(vc0) i(vc1) i(vc2) i(vc3)
run
rusage all
wrdata model_charge.txt v(up0) v(dn0) v(up1) v(dn1) v(up2) v(dn2) v(ready0) i(vc0) i(vc1) i(vc2) i(vc3)
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
