arbiter operating point, delay of one loaded cell against vctrl

.include include.sp
.csparam wire_used={wire}

* vctrl falls from vhigh in eight steps of vstep, each held for hold
vsupply vdd 0 {vdd}
vc vctrl 0 pwl(0 {vhigh} {1*hold} {vhigh} {1*hold+20p} {vhigh-1*vstep} {2*hold} {vhigh-1*vstep} {2*hold+20p} {vhigh-2*vstep}
+ {3*hold} {vhigh-2*vstep} {3*hold+20p} {vhigh-3*vstep} {4*hold} {vhigh-3*vstep} {4*hold+20p} {vhigh-4*vstep}
+ {5*hold} {vhigh-4*vstep} {5*hold+20p} {vhigh-5*vstep} {6*hold} {vhigh-5*vstep} {6*hold+20p} {vhigh-6*vstep}
+ {7*hold} {vhigh-6*vstep} {7*hold+20p} {vhigh-7*vstep})
vb0 b0 0 {band0*vdd}
vb1 b1 0 {band1*vdd}
vb2 b2 0 {band2*vdd}
xbias vctrl vbp vbn pump_p pump_n vdd 0 bias

* reference through the kit's inverter, then a cell that shapes the edge like a line tap
vsrc src 0 pwl(0 {vdd} 50p {vdd} 65p 0 {50p+period/2} 0 {65p+period/2} {vdd} {period} {vdd}) r=0
xdrive 0 vdd src ref INVx2_ASAP7_75t_R
xshape ref tap_in vbp vbn b0 b1 b2 vdd 0 delay_cell

* the measured cell, loaded as a line tap
xcell tap_in tap_out vbp vbn b0 b1 b2 vdd 0 delay_cell
xnext tap_out next vbp vbn b0 b1 b2 vdd 0 delay_cell
xphase tap_out sample vdd 0 phase_buffer
Csample sample 0 {10f*cscale}
xloop tap_out loop vdd 0 phase_buffer
xarbiter tap_out arbiter vdd 0 arbiter_buffer
Carbiter arbiter 0 {16f*cscale}
xmid mref vdd 0 midrail
xsaff sclk tap_out mref word vdd 0 saff
vsclk sclk 0 0

* abstol and chgtol keep the bias reference node from collapsing the step after the operating point
.options method=trap reltol=1e-4 abstol=1e-10 chgtol=1e-16
.tran {tstep} {8*hold} 0 {tmax}
.control
run
set numdgt=15
set wr_vecnames
set wr_singlescale
wrdata arbiter_bias.txt v(tap_in) v(tap_out)
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
