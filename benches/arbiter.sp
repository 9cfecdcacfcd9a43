arbiter decisions and pin timing over a plan of reference cycles

.include include.sp
.csparam wire_used={wire}

* bias at the locked vctrl of the band under test
vsupply vdd 0 {vdd}
vc vctrl 0 {vctrl}
xbias vctrl vbp vbn pump_p pump_n vdd 0 bias

* taps through the arbiter's buffers
* the tap edges and the control pins are pwl sources in include.sp, one reference cycle per step of the plan
xbuffer_ref tap_ref ck_ref vdd 0 arbiter_buffer
xbuffer_fb tap_fb ck_fb vdd 0 arbiter_buffer
xbuffer_cell tap_cell ck_cell vdd 0 arbiter_buffer
xarb ck_ref ck_fb ck_cell w0 w1 m0 m1 k0 k1 s0 s1 s2 s3 s4 s5 o0 o1 o2 o3 o4 vbp vbn late vdd vdd vdd vdd 0 arbiter
Clate late 0 {1f*cscale}
Cw_ck_ref ck_ref 0 {wire*cscale}
Cw_ck_fb ck_fb 0 {wire*cscale}
Cw_ck_cell ck_cell 0 {wire*cscale}

.csparam vdd={vdd}
.csparam stop={stop}

* reltol 1e-3 moves the pin timing by under 0.06 ps against 1e-4 at tt and halves the run
.options method=trap reltol=1e-3 abstol=1e-10 chgtol=1e-16
.tran {tstep} {stop} 0 {tmax}
.control
* newton iteration from all zeros fails at ss_hot, so the operating point comes from a short transient
optran 0 0 0 50p 5n 0
run
rusage all
set numdgt=12
set wr_vecnames
set wr_singlescale
wrdata arbiter.txt v(tap_ref) v(tap_fb) v(tap_cell) v(xarb.sharp_ref) v(xarb.sharp_fb) v(late)
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
