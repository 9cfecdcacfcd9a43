sampling clock against ck000
.include include.sp
.csparam wire_used={wire}

* the line's front end and the twin path, both loaded as in the line
.subckt sampler src vctrl mref ck000 ck045 sclk band0 band1 band2 vdd vss
xbias vctrl vbp vbn pump_p pump_n vdd vss bias
xdrive vss vdd src ref INVx2_ASAP7_75t_R
xpre ref line twin vdd vss preamp
xfront line ck000 vbp vbn band0 band1 band2 vdd vss delay_cell
xcell ck000 ck045 vbp vbn band0 band1 band2 vdd vss delay_cell
xnext ck045 next vbp vbn band0 band1 band2 vdd vss delay_cell
xphase000 ck000 phase000 vdd vss phase_buffer
xloop000 ck000 loop000 vdd vss phase_buffer
xsample000 sclk ck000 mref sample000 vdd vss saff
xphase045 ck045 phase045 vdd vss phase_buffer
xloop045 ck045 loop045 vdd vss phase_buffer
xsample045 sclk ck045 mref sample045 vdd vss saff
Csampler000 phase000 vss {10f*cscale}
Csampler045 phase045 vss {10f*cscale}
xarbiter000 ck000 arbiter000 vdd vss arbiter_buffer
xarbiter045 ck045 arbiter045 vdd vss arbiter_buffer
Carbiter000 arbiter000 vss {16f*cscale}
Carbiter045 arbiter045 vss {16f*cscale}
xtwin twin tw000 vbp vbn band0 band1 band2 vdd vss delay_cell
xhalf tw000 sclk vbp vbn band0 band1 band2 vdd vss half_cell
xphase_twin tw000 phase_twin vdd vss phase_buffer
xloop_twin tw000 loop_twin vdd vss phase_buffer
xsample_twin sclk tw000 mref sample_twin vdd vss saff
Csampler_twin phase_twin vss {10f*cscale}
xarbiter_twin tw000 arbiter_twin vdd vss arbiter_buffer
Carbiter_twin arbiter_twin vss {16f*cscale}
xs1 sclk vss mref s1 vdd vss saff
xs2 sclk vss mref s2 vdd vss saff
xs3 sclk vss mref s3 vdd vss saff
xs4 sclk vss mref s4 vdd vss saff
xs5 sclk vss mref s5 vdd vss saff
xs6 sclk vss mref s6 vdd vss saff
xs7 sclk vss mref s7 vdd vss saff
xs8 sclk vss mref s8 vdd vss saff
Cw_ref ref vss {wire*cscale}
Cw_line line vss {wire*cscale}
Cw_twin twin vss {wire*cscale}
Cw_ck000 ck000 vss {wire*cscale}
Cw_ck045 ck045 vss {wire*cscale}
Cw_next next vss {wire*cscale}
Cw_phase000 phase000 vss {wire*cscale}
Cw_loop000 loop000 vss {wire*cscale}
Cw_sample000 sample000 vss {wire*cscale}
Cw_phase045 phase045 vss {wire*cscale}
Cw_loop045 loop045 vss {wire*cscale}
Cw_sample045 sample045 vss {wire*cscale}
Cw_tw000 tw000 vss {wire*cscale}
Cw_sclk sclk vss {wire*cscale}
Cw_phase_twin phase_twin vss {wire*cscale}
Cw_loop_twin loop_twin vss {wire*cscale}
Cw_sample_twin sample_twin vss {wire*cscale}
Cw_arbiter000 arbiter000 vss {wire*cscale}
Cw_arbiter045 arbiter045 vss {wire*cscale}
Cw_arbiter_twin arbiter_twin vss {wire*cscale}
Cw_s1 s1 vss {wire*cscale}
Cw_s2 s2 vss {wire*cscale}
Cw_s3 s3 vss {wire*cscale}
Cw_s4 s4 vss {wire*cscale}
Cw_s5 s5 vss {wire*cscale}
Cw_s6 s6 vss {wire*cscale}
Cw_s7 s7 vss {wire*cscale}
Cw_s8 s8 vss {wire*cscale}
.ends sampler

vsupply vdd 0 {vdd}
xmid mref vdd 0 midrail
vb0 b0 0 {band0*vdd}
vb1 b1 0 {band1*vdd}
vb2 b2 0 {band2*vdd}
vc vctrl 0 {vlock}

* ck000 starts low and rises, then a falling edge sets the cells' history and the measured rising edge comes half
* a period later; a low start keeps the samplers in precharge through the operating point
vsrc src 0 pwl(0 {vdd} {edge-period/2} {vdd} {edge-period/2+15p} 0 {edge} 0 {edge+15p} {vdd} {edge+period/2} {vdd}
+ {edge+period/2+15p} 0)
x src vctrl mref ck000 ck045 sclk b0 b1 b2 vdd 0 sampler

* the operating point fails at ff_cold unless it holds the supply and bias (initial conditions in include.sp) and
* the line's nets where a high input leaves them
.ic v(x.ref)=0 v(x.line)=0 v(x.twin)=0 v(ck000)=0 v(ck045)=0 v(x.next)=0 v(x.tw000)=0 v(sclk)=0
+ v(x.phase000)=0 v(x.loop000)=0 v(x.phase045)=0 v(x.loop045)=0 v(x.phase_twin)=0 v(x.loop_twin)=0
+ v(x.arbiter000)=0 v(x.arbiter045)=0 v(x.arbiter_twin)=0

* rshunt finds the operating point at ff_cold with 0.3 fF wires, with edges within 0.03 ps
.options method=trap reltol=1e-4 rshunt=1e9
.tran 1p {stop} 0 1p
.control
set wr_vecnames
set wr_singlescale
run
rusage all
wrdata model_sampling.txt v(ck000) v(ck045) v(sclk)
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
