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

* the sources vref and vfb0 to vfb2 are written into include.sp
.options method=trap reltol=1e-4
.tran 1p {stop} 0 1p
.control
set wr_vecnames
set wr_singlescale
* take the operating point from the end of a 100 ns transient started from the bias state in include.sp: newton
* iteration on the three arbiters ends with every node nan at ss and -40 C, and the transient from all zeros fails
optran 0 0 0 100p 100n 0
run
rusage all
wrdata model_arbiter.txt v(late0) v(late1) v(late2)
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
