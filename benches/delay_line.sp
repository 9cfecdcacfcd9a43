delay line tuning, one loaded cell standing for the line
* include.sp sets the corner, the circuits, stop, and the sources vc (vctrl), vb0..vb2 (band) and vsrc (reference)
.include include.sp
.csparam wire_used={wire}

vsupply vdd 0 {vdd}
xbias vctrl vbp vbn pump_p pump_n vdd 0 bias
xmid mref vdd 0 midrail

* reference through the kit's inverter and the preamp
xdrive 0 vdd src ref INVx2_ASAP7_75t_R
xpre ref line twin vdd 0 preamp

* front dummy, two measured cells, end dummy
xd0 line ck0 vbp vbn b0 b1 b2 vdd 0 delay_cell
xc1 ck0 ck1 vbp vbn b0 b1 b2 vdd 0 delay_cell
xc2 ck1 ck2 vbp vbn b0 b1 b2 vdd 0 delay_cell
xd3 ck2 ck3 vbp vbn b0 b1 b2 vdd 0 delay_cell

* tap loads as in the line: phase buffer with its sampler, loop buffer, arbiter buffer with its source legs,
* saff input
xp0 ck0 p0 vdd 0 phase_buffer
xp1 ck1 p1 vdd 0 phase_buffer
xp2 ck2 p2 vdd 0 phase_buffer
xp3 ck3 p3 vdd 0 phase_buffer
Cs0 p0 0 {10f*cscale}
Cs1 p1 0 {10f*cscale}
Cs2 p2 0 {10f*cscale}
Cs3 p3 0 {10f*cscale}
xl0 ck0 l0 vdd 0 phase_buffer
xl1 ck1 l1 vdd 0 phase_buffer
xl2 ck2 l2 vdd 0 phase_buffer
xl3 ck3 l3 vdd 0 phase_buffer
xa0 ck0 a0 vdd 0 arbiter_buffer
xa1 ck1 a1 vdd 0 arbiter_buffer
xa2 ck2 a2 vdd 0 arbiter_buffer
xa3 ck3 a3 vdd 0 arbiter_buffer
Ca0 a0 0 {16f*cscale}
Ca1 a1 0 {16f*cscale}
Ca2 a2 0 {16f*cscale}
Ca3 a3 0 {16f*cscale}
xs0 0 ck0 mref s0 vdd 0 saff
xs1 0 ck1 mref s1 vdd 0 saff
xs2 0 ck2 mref s2 vdd 0 saff
xs3 0 ck3 mref s3 vdd 0 saff
Ctwin twin 0 {wire*cscale}

* no operating point for the starved cells at ff_cold, so the run powers up from zero
.options method=trap reltol=1e-4
.tran 1p {stop} 0 1p uic
.control
set wr_vecnames
set wr_singlescale
save v(ck0) v(ck1) v(ck2) v(vctrl) v(vbp) v(vbn) @r.xbias.rdeg[i]
run
wrdata delay_line.txt v(ck0) v(ck1) v(ck2) v(vctrl) v(vbp) v(vbn) @r.xbias.rdeg[i]
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
