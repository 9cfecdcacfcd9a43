arbiter thresholds at the three wsel settings
.include include.sp
.csparam wire_used={wire}

* each arbiter has its own drivers; its feedback source sweeps the skew around the setting's nominal step
.subckt probe ref fb wsel0 wsel1 band0 band1 band2 vbp vbn late vdd vss
xdrive_ref vss vdd ref a INVx2_ASAP7_75t_R
xdrive_fb vss vdd fb b INVx2_ASAP7_75t_R
xloop_ref a ck_ref vdd vss phase_buffer
xloop_fb b ck_fb vdd vss phase_buffer
xarb ck_ref ck_fb wsel0 wsel1 band0 band1 band2 vbp vbn late vdd vss arbiter
Cw_a a vss {wire*cscale}
Cw_b b vss {wire*cscale}
Cw_ck_ref ck_ref vss {wire*cscale}
Cw_ck_fb ck_fb vss {wire*cscale}
.ends probe

vsupply vdd 0 {vdd}
vb0 b0 0 {band0*vdd}
vb1 b1 0 {band1*vdd}
vb2 b2 0 {band2*vdd}
vc vctrl 0 {vlock}
xbias vctrl vbp vbn pump_p pump_n vdd 0 bias
x0 ref fb0 0 0 b0 b1 b2 vbp vbn late0 vdd 0 probe
x1 ref fb1 vdd 0 b0 b1 b2 vbp vbn late1 vdd 0 probe
x2 ref fb2 0 vdd b0 b1 b2 vbp vbn late2 vdd 0 probe
Cw_late0 late0 0 {wire*cscale}
Cw_late1 late1 0 {wire*cscale}
Cw_late2 late2 0 {wire*cscale}

* the operating point fails at ff_cold unless it holds the bias (initial conditions in include.sp) and each
* arbiter's path where low inputs leave it, down to its own buffers and starved stages
.ic v(x0.a)={vdd} v(x0.b)={vdd} v(x0.ck_ref)={vdd} v(x0.ck_fb)={vdd}
+ v(x0.xarb.in_ref)=0 v(x0.xarb.drive_ref)={vdd} v(x0.xarb.slow_ref)=0 v(x0.xarb.sharp_ref)={vdd}
+ v(x0.xarb.in_fb)=0 v(x0.xarb.drive_fb)={vdd} v(x0.xarb.slow_fb)=0 v(x0.xarb.sharp_fb)={vdd}
.ic v(x1.a)={vdd} v(x1.b)={vdd} v(x1.ck_ref)={vdd} v(x1.ck_fb)={vdd}
+ v(x1.xarb.in_ref)=0 v(x1.xarb.drive_ref)={vdd} v(x1.xarb.slow_ref)=0 v(x1.xarb.sharp_ref)={vdd}
+ v(x1.xarb.in_fb)=0 v(x1.xarb.drive_fb)={vdd} v(x1.xarb.slow_fb)=0 v(x1.xarb.sharp_fb)={vdd}
.ic v(x2.a)={vdd} v(x2.b)={vdd} v(x2.ck_ref)={vdd} v(x2.ck_fb)={vdd}
+ v(x2.xarb.in_ref)=0 v(x2.xarb.drive_ref)={vdd} v(x2.xarb.slow_ref)=0 v(x2.xarb.sharp_ref)={vdd}
+ v(x2.xarb.in_fb)=0 v(x2.xarb.drive_fb)={vdd} v(x2.xarb.slow_fb)=0 v(x2.xarb.sharp_fb)={vdd}

* the sources vref and vfb0 to vfb2 are written into include.sp
* rshunt finds the operating point at ss and -40 C and at ff_cold with slow passives
.options method=trap reltol=1e-4 rshunt=1e9
.tran 1p {stop} 0 1p
.control
set wr_vecnames
set wr_singlescale
run
rusage all
wrdata model_arbiter.txt v(late0) v(late1) v(late2)
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
