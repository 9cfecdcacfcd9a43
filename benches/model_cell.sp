one loaded delay cell at one vctrl in one band
.include include.sp
.csparam wire_used={wire}

* a cell loaded as in the delay-line bench: driver, preamp and a front cell before it, two cells after it, and on
* every cell output a phase buffer with its sampler, a loop buffer, an arbiter buffer with its source legs and a
* sampler input. Without the taps on its input the cell sees a sharper edge than in the line and reads up to 1%
* short, and without the cells and taps after it or with a cell on the preamp's twin output it reads up to 0.9%
* long in band 7. Each band's chain runs on a bias of its own, as the line does
.subckt chain src in out vctrl mref band0 band1 band2 vdd vss
xbias vctrl vbp vbn pump_p pump_n vdd vss bias
xdrive vss vdd src ref INVx2_ASAP7_75t_R
xpre ref line twin vdd vss preamp
xfront line in vbp vbn band0 band1 band2 vdd vss delay_cell
xcell in out vbp vbn band0 band1 band2 vdd vss delay_cell
xnext out next vbp vbn band0 band1 band2 vdd vss delay_cell
xlast next last vbp vbn band0 band1 band2 vdd vss delay_cell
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
xphase_next next phase_next vdd vss phase_buffer
xloop_next next loop_next vdd vss phase_buffer
xsample_next vss next mref sample_next vdd vss saff
Csampler_next phase_next vss {10f*cscale}
xarbiter_next next arbiter_next vdd vss arbiter_buffer
Carbiter_next arbiter_next vss {16f*cscale}
xphase_last last phase_last vdd vss phase_buffer
xloop_last last loop_last vdd vss phase_buffer
xsample_last vss last mref sample_last vdd vss saff
Csampler_last phase_last vss {10f*cscale}
xarbiter_last last arbiter_last vdd vss arbiter_buffer
Carbiter_last arbiter_last vss {16f*cscale}
Cw_ref ref vss {wire*cscale}
Cw_line line vss {wire*cscale}
Cw_twin twin vss {wire*cscale}
Cw_in in vss {wire*cscale}
Cw_out out vss {wire*cscale}
Cw_next next vss {wire*cscale}
Cw_last last vss {wire*cscale}
Cw_phase_next phase_next vss {wire*cscale}
Cw_loop_next loop_next vss {wire*cscale}
Cw_sample_next sample_next vss {wire*cscale}
Cw_phase_last phase_last vss {wire*cscale}
Cw_loop_last loop_last vss {wire*cscale}
Cw_sample_last sample_last vss {wire*cscale}
Cw_phase_in phase_in vss {wire*cscale}
Cw_loop_in loop_in vss {wire*cscale}
Cw_sample_in sample_in vss {wire*cscale}
Cw_phase phase vss {wire*cscale}
Cw_loop loop vss {wire*cscale}
Cw_sample sample vss {wire*cscale}
Cw_arbiter_in arbiter_in vss {wire*cscale}
Cw_arbiter arbiter vss {wire*cscale}
Cw_arbiter_next arbiter_next vss {wire*cscale}
Cw_arbiter_last arbiter_last vss {wire*cscale}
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

* the chain at {vctrl}. The operating point fails at ff_cold unless it holds the supply, the midrail and the bias
* (initial conditions in include.sp) and the chain's own nets (below)
vc vctrl 0 {vctrl}
x src in out vctrl mref b0 b1 b2 vdd 0 chain

* chain nets where a low input leaves them
.ic v(x.ref)={vdd} v(x.line)={vdd} v(x.twin)={vdd} v(in)={vdd} v(out)={vdd} v(x.next)={vdd} v(x.last)={vdd}

* the reference source vsrc is written into include.sp: a falling edge at the chain input to set the cell's
* history and the measured rising edge after it, or at vpre a running clock whose last rising edge is measured;
* {stop} comes soon after the measured edge has settled

.options method=trap reltol=1e-4
.tran 1p {stop} 0 {tmax}
.control
set wr_vecnames
set wr_singlescale
run
rusage all
wrdata model_cell.txt v(in) v(out)
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
