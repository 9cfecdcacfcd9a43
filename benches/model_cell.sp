one loaded delay cell at one vctrl in every band
.include include.sp
.csparam wire_used={wire}

* a cell loaded as in the line: driver, preamp with its twin dummy and a front cell before it, the next cell,
* a phase buffer with its sampler, a loop buffer and a sampler input after it
.subckt chain src in out vbp vbn mref band0 band1 band2 vdd vss
xdrive vss vdd src ref INVx2_ASAP7_75t_R
xpre ref line twin vdd vss preamp
xtwin twin twin_out vbp vbn band0 band1 band2 vdd vss delay_cell
xfront line in vbp vbn band0 band1 band2 vdd vss delay_cell
xcell in out vbp vbn band0 band1 band2 vdd vss delay_cell
xnext out next vbp vbn band0 band1 band2 vdd vss delay_cell
xphase out phase vdd vss phase_buffer
xloop out loop vdd vss phase_buffer
xsample vss out mref sample vdd vss saff
Csampler phase vss {10f*cscale}
Cw_ref ref vss {wire*cscale}
Cw_line line vss {wire*cscale}
Cw_twin twin vss {wire*cscale}
Cw_twin_out twin_out vss {wire*cscale}
Cw_in in vss {wire*cscale}
Cw_out out vss {wire*cscale}
Cw_next next vss {wire*cscale}
Cw_phase phase vss {wire*cscale}
Cw_loop loop vss {wire*cscale}
Cw_sample sample vss {wire*cscale}
.ends chain

vsupply vdd 0 {vdd}
xmid mref vdd 0 midrail

* one bias at {vctrl} and a chain in each band. The operating point of the chains fails at ff_cold unless it
* holds the supply, the midrail and the bias (initial conditions in include.sp) and the chains' own nets (below)
vc vctrl 0 {vctrl}
xbias vctrl vbp vbn pump_p pump_n vdd 0 bias
x0 src i0 o0 vbp vbn mref 0 0 0 vdd 0 chain
x1 src i1 o1 vbp vbn mref vdd 0 0 vdd 0 chain
x2 src i2 o2 vbp vbn mref 0 vdd 0 vdd 0 chain
x3 src i3 o3 vbp vbn mref vdd vdd 0 vdd 0 chain
x4 src i4 o4 vbp vbn mref 0 0 vdd vdd 0 chain
x5 src i5 o5 vbp vbn mref vdd 0 vdd vdd 0 chain
x6 src i6 o6 vbp vbn mref 0 vdd vdd vdd 0 chain
x7 src i7 o7 vbp vbn mref vdd vdd vdd vdd 0 chain

* chain nets where a low input leaves them
.ic v(x0.ref)={vdd} v(x0.line)={vdd} v(x0.twin)={vdd} v(x0.twin_out)={vdd} v(i0)={vdd} v(o0)={vdd} v(x0.next)={vdd}
.ic v(x1.ref)={vdd} v(x1.line)={vdd} v(x1.twin)={vdd} v(x1.twin_out)={vdd} v(i1)={vdd} v(o1)={vdd} v(x1.next)={vdd}
.ic v(x2.ref)={vdd} v(x2.line)={vdd} v(x2.twin)={vdd} v(x2.twin_out)={vdd} v(i2)={vdd} v(o2)={vdd} v(x2.next)={vdd}
.ic v(x3.ref)={vdd} v(x3.line)={vdd} v(x3.twin)={vdd} v(x3.twin_out)={vdd} v(i3)={vdd} v(o3)={vdd} v(x3.next)={vdd}
.ic v(x4.ref)={vdd} v(x4.line)={vdd} v(x4.twin)={vdd} v(x4.twin_out)={vdd} v(i4)={vdd} v(o4)={vdd} v(x4.next)={vdd}
.ic v(x5.ref)={vdd} v(x5.line)={vdd} v(x5.twin)={vdd} v(x5.twin_out)={vdd} v(i5)={vdd} v(o5)={vdd} v(x5.next)={vdd}
.ic v(x6.ref)={vdd} v(x6.line)={vdd} v(x6.twin)={vdd} v(x6.twin_out)={vdd} v(i6)={vdd} v(o6)={vdd} v(x6.next)={vdd}
.ic v(x7.ref)={vdd} v(x7.line)={vdd} v(x7.twin)={vdd} v(x7.twin_out)={vdd} v(i7)={vdd} v(o7)={vdd} v(x7.next)={vdd}

* a falling edge to set the cells' history, then the measured rising edge half a period later
vsrc src 0 pwl(0 0 {edge} 0 {edge+15p} {vdd} {edge+period/2} {vdd} {edge+period/2+15p} 0)

.options method=trap reltol=1e-4
.tran 1p {stop} 0 1p
.control
set wr_vecnames
set wr_singlescale
run
rusage all
wrdata model_cell.txt v(i0) v(o0) v(i1) v(o1) v(i2) v(o2) v(i3) v(o3) v(i4) v(o4) v(i5) v(o5) v(i6) v(o6) v(i7) v(o7)
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
