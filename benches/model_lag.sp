step response from vctrl to the delay of one loaded cell
* include.sp sets the corner, the circuits, the band bits, stop, the vctrl source vc, the two reference sources
* vsrc0 and vsrc1, half a period apart, and the initial conditions of both biases
.include include.sp
.csparam wire_used={wire}

* a cell loaded as in the line on its own bias, as in the cell fit
.subckt chain src in out vctrl mref band0 band1 band2 vdd vss
xbias vctrl vbp vbn pump_p pump_n vdd vss bias
xdrive vss vdd src ref INVx2_ASAP7_75t_R
xpre ref line twin vdd vss preamp
xtwin twin twin_out vbp vbn band0 band1 band2 vdd vss delay_cell
xfront line in vbp vbn band0 band1 band2 vdd vss delay_cell
xcell in out vbp vbn band0 band1 band2 vdd vss delay_cell
xnext out next vbp vbn band0 band1 band2 vdd vss delay_cell
xphase_in in phase_in vdd vss phase_buffer
xloop_in in loop_in vdd vss phase_buffer
xsample_in vss in mref sample_in vdd vss saff
Csampler_in phase_in vss {10f*cscale}
xarbiter_in in arbiter_in vdd vss arbiter_buffer
Carbiter_in arbiter_in vss {16f*cscale}
xphase out phase vdd vss phase_buffer
xloop out loop vdd vss phase_buffer
xsample vss out mref sample vdd vss saff
Csampler phase vss {10f*cscale}
xarbiter out arbiter vdd vss arbiter_buffer
Carbiter arbiter vss {16f*cscale}
Cw_ref ref vss {wire*cscale}
Cw_line line vss {wire*cscale}
Cw_twin twin vss {wire*cscale}
Cw_twin_out twin_out vss {wire*cscale}
Cw_in in vss {wire*cscale}
Cw_out out vss {wire*cscale}
Cw_next next vss {wire*cscale}
Cw_phase_in phase_in vss {wire*cscale}
Cw_loop_in loop_in vss {wire*cscale}
Cw_sample_in sample_in vss {wire*cscale}
Cw_phase phase vss {wire*cscale}
Cw_loop loop vss {wire*cscale}
Cw_sample sample vss {wire*cscale}
Cw_arbiter_in arbiter_in vss {wire*cscale}
Cw_arbiter arbiter vss {wire*cscale}
Cw_vbp vbp vss {wire*cscale}
Cw_vbn vbn vss {wire*cscale}
Cw_pump_p pump_p vss {wire*cscale}
Cw_pump_n pump_n vss {wire*cscale}
.ends chain

vsupply vdd 0 {vdd}
xmid mref vdd 0 midrail
vb0 b0 0 {band0*vdd}
vb1 b1 0 {band1*vdd}
vb2 b2 0 {band2*vdd}

* two chains clocked half a period apart, so the step is sampled twice a reference period; each has its own
* bias, which is what the step goes through
x0 src0 i0 o0 vctrl mref b0 b1 b2 vdd 0 chain
x1 src1 i1 o1 vctrl mref b0 b1 b2 vdd 0 chain

* chain nets where a low input leaves them
.ic v(x0.ref)={vdd} v(x0.line)={vdd} v(x0.twin)={vdd} v(x0.twin_out)={vdd} v(i0)={vdd} v(o0)={vdd} v(x0.next)={vdd}
.ic v(x1.ref)={vdd} v(x1.line)={vdd} v(x1.twin)={vdd} v(x1.twin_out)={vdd} v(i1)={vdd} v(o1)={vdd} v(x1.next)={vdd}

.options method=trap reltol=1e-4
.tran 1p {stop} 0 1p
.control
set wr_vecnames
set wr_singlescale
save v(vctrl) v(i0) v(o0) v(i1) v(o1)
run
rusage all
wrdata model_lag.txt v(vctrl) v(i0) v(o0) v(i1) v(o1)
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
