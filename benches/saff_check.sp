saff check, aperture of the self-test samplers under the sampling clock

.include include.sp
.csparam wire_used={wire}
.include stimulus.sp
.csparam stop={stop}

vsupply vdd 0 {vdd}
vc vctrl 0 {vctrl}
vb0 b0 0 {band0*vdd}
vb1 b1 0 {band1*vdd}
vb2 b2 0 {band2*vdd}
xbias vctrl vbp vbn pump_p pump_n vdd 0 bias
xmid mref vdd 0 midrail

* sampling clock, the twin path of the line with its loads
xdrive 0 vdd src ref INVx2_ASAP7_75t_R
xpre ref line twin vdd 0 preamp
Cline line 0 {1f*cscale}
xtwin twin tw000 vbp vbn b0 b1 b2 vdd 0 delay_cell
xhalf tw000 sclk vbp vbn b0 b1 b2 vdd 0 half_cell
xtp tw000 tpd vdd 0 phase_buffer
Cts tpd 0 {10f*cscale}
xtl tw000 tld vdd 0 phase_buffer
xta tw000 tad vdd 0 arbiter_buffer
Cta tad 0 {16f*cscale}
xts sclk tw000 mref tsd vdd 0 saff

* ten samplers on the clock, each with a tap of its own whose edge the stimulus places
xd0 0 vdd sd0 dd0 INVx2_ASAP7_75t_R
xa0 dd0 tap0 vbp vbn b0 b1 b2 vdd 0 delay_cell
xn0 tap0 next0 vbp vbn b0 b1 b2 vdd 0 delay_cell
xp0 tap0 p0 vdd 0 phase_buffer
Cs0 p0 0 {10f*cscale}
xl0 tap0 l0 vdd 0 phase_buffer
xab0 tap0 ab0 vdd 0 arbiter_buffer
Cab0 ab0 0 {16f*cscale}
xs0 sclk tap0 mref q0 vdd 0 saff
xd1 0 vdd sd1 dd1 INVx2_ASAP7_75t_R
xa1 dd1 tap1 vbp vbn b0 b1 b2 vdd 0 delay_cell
xn1 tap1 next1 vbp vbn b0 b1 b2 vdd 0 delay_cell
xp1 tap1 p1 vdd 0 phase_buffer
Cs1 p1 0 {10f*cscale}
xl1 tap1 l1 vdd 0 phase_buffer
xab1 tap1 ab1 vdd 0 arbiter_buffer
Cab1 ab1 0 {16f*cscale}
xs1 sclk tap1 mref q1 vdd 0 saff
xd2 0 vdd sd2 dd2 INVx2_ASAP7_75t_R
xa2 dd2 tap2 vbp vbn b0 b1 b2 vdd 0 delay_cell
xn2 tap2 next2 vbp vbn b0 b1 b2 vdd 0 delay_cell
xp2 tap2 p2 vdd 0 phase_buffer
Cs2 p2 0 {10f*cscale}
xl2 tap2 l2 vdd 0 phase_buffer
xab2 tap2 ab2 vdd 0 arbiter_buffer
Cab2 ab2 0 {16f*cscale}
xs2 sclk tap2 mref q2 vdd 0 saff
xd3 0 vdd sd3 dd3 INVx2_ASAP7_75t_R
xa3 dd3 tap3 vbp vbn b0 b1 b2 vdd 0 delay_cell
xn3 tap3 next3 vbp vbn b0 b1 b2 vdd 0 delay_cell
xp3 tap3 p3 vdd 0 phase_buffer
Cs3 p3 0 {10f*cscale}
xl3 tap3 l3 vdd 0 phase_buffer
xab3 tap3 ab3 vdd 0 arbiter_buffer
Cab3 ab3 0 {16f*cscale}
xs3 sclk tap3 mref q3 vdd 0 saff
xd4 0 vdd sd4 dd4 INVx2_ASAP7_75t_R
xa4 dd4 tap4 vbp vbn b0 b1 b2 vdd 0 delay_cell
xn4 tap4 next4 vbp vbn b0 b1 b2 vdd 0 delay_cell
xp4 tap4 p4 vdd 0 phase_buffer
Cs4 p4 0 {10f*cscale}
xl4 tap4 l4 vdd 0 phase_buffer
xab4 tap4 ab4 vdd 0 arbiter_buffer
Cab4 ab4 0 {16f*cscale}
xs4 sclk tap4 mref q4 vdd 0 saff
xd5 0 vdd sd5 dd5 INVx2_ASAP7_75t_R
xa5 dd5 tap5 vbp vbn b0 b1 b2 vdd 0 delay_cell
xn5 tap5 next5 vbp vbn b0 b1 b2 vdd 0 delay_cell
xp5 tap5 p5 vdd 0 phase_buffer
Cs5 p5 0 {10f*cscale}
xl5 tap5 l5 vdd 0 phase_buffer
xab5 tap5 ab5 vdd 0 arbiter_buffer
Cab5 ab5 0 {16f*cscale}
xs5 sclk tap5 mref q5 vdd 0 saff
xd6 0 vdd sd6 dd6 INVx2_ASAP7_75t_R
xa6 dd6 tap6 vbp vbn b0 b1 b2 vdd 0 delay_cell
xn6 tap6 next6 vbp vbn b0 b1 b2 vdd 0 delay_cell
xp6 tap6 p6 vdd 0 phase_buffer
Cs6 p6 0 {10f*cscale}
xl6 tap6 l6 vdd 0 phase_buffer
xab6 tap6 ab6 vdd 0 arbiter_buffer
Cab6 ab6 0 {16f*cscale}
xs6 sclk tap6 mref q6 vdd 0 saff
xd7 0 vdd sd7 dd7 INVx2_ASAP7_75t_R
xa7 dd7 tap7 vbp vbn b0 b1 b2 vdd 0 delay_cell
xn7 tap7 next7 vbp vbn b0 b1 b2 vdd 0 delay_cell
xp7 tap7 p7 vdd 0 phase_buffer
Cs7 p7 0 {10f*cscale}
xl7 tap7 l7 vdd 0 phase_buffer
xab7 tap7 ab7 vdd 0 arbiter_buffer
Cab7 ab7 0 {16f*cscale}
xs7 sclk tap7 mref q7 vdd 0 saff
xd8 0 vdd sd8 dd8 INVx2_ASAP7_75t_R
xa8 dd8 tap8 vbp vbn b0 b1 b2 vdd 0 delay_cell
xn8 tap8 next8 vbp vbn b0 b1 b2 vdd 0 delay_cell
xp8 tap8 p8 vdd 0 phase_buffer
Cs8 p8 0 {10f*cscale}
xl8 tap8 l8 vdd 0 phase_buffer
xab8 tap8 ab8 vdd 0 arbiter_buffer
Cab8 ab8 0 {16f*cscale}
xs8 sclk tap8 mref q8 vdd 0 saff
xd9 0 vdd sd9 dd9 INVx2_ASAP7_75t_R
xa9 dd9 tap9 vbp vbn b0 b1 b2 vdd 0 delay_cell
xn9 tap9 next9 vbp vbn b0 b1 b2 vdd 0 delay_cell
xp9 tap9 p9 vdd 0 phase_buffer
Cs9 p9 0 {10f*cscale}
xl9 tap9 l9 vdd 0 phase_buffer
xab9 tap9 ab9 vdd 0 arbiter_buffer
Cab9 ab9 0 {16f*cscale}
xs9 sclk tap9 mref q9 vdd 0 saff

* source stepping with a 100 mohm shunt on every node (10 na at most) reaches the operating point of the
* whole line at every corner, where gmin stepping stalls on bank nodes behind open switches
.options method=trap reltol=1e-4 rshunt=1e8 gminsteps=0
.control
set wr_vecnames
set wr_singlescale
tran 1p $&stop 0 1p
wrdata saff_check.txt v(sclk) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9)
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
