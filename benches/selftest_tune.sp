selftest tuning, one loaded cell of the line in every band at one vctrl

.include include.sp
.csparam wire_used={wire}
.include stimulus.sp
.csparam offset={offset}
.csparam stop={stop}

vsupply vdd 0 {vdd}
vc vctrl 0 0
xvt vpre vdd 0 vtop
xbias vctrl vbp vbn pump_p pump_n vdd 0 bias
xmid mref vdd 0 midrail

* reference through the kit's inverter
xdrive 0 vdd src ref INVx2_ASAP7_75t_R
xpre ref line twin vdd 0 preamp

* front cell, the measured cell and the next one, each tap loaded as in the line
xc000 line ck000 vbp vbn b0 b1 b2 vdd 0 delay_cell
xc045 ck000 ck045 vbp vbn b0 b1 b2 vdd 0 delay_cell
xc090 ck045 ck090 vbp vbn b0 b1 b2 vdd 0 delay_cell
xp000 ck000 p000 vdd 0 phase_buffer
xp045 ck045 p045 vdd 0 phase_buffer
Cs000 p000 0 {10f*cscale}
Cs045 p045 0 {10f*cscale}
xl000 ck000 l000 vdd 0 phase_buffer
xl045 ck045 l045 vdd 0 phase_buffer
xa000 ck000 a000 vdd 0 arbiter_buffer
xa045 ck045 a045 vdd 0 arbiter_buffer
Ca000 a000 0 {16f*cscale}
Ca045 a045 0 {16f*cscale}
xs000 0 ck000 mref s000 vdd 0 saff
xs045 0 ck045 mref s045 vdd 0 saff
Ct twin 0 {1f*cscale}

* source stepping with a 100 mohm shunt on every node (10 na at most) reaches the operating point of the
* whole line at every corner, where gmin stepping stalls on bank nodes behind open switches
.options method=trap reltol=1e-4 rshunt=1e8 gminsteps=0
.control
set wr_vecnames
set wr_singlescale
op
let vset = v(vpre) + offset
alter vc dc = vset
let vp = v(vpre)
echo vpre = $&vp
echo vctrl = $&vset
tran 1p $&stop 0 1p
wrdata tune.txt v(ck000) v(ck045) b0 b1 b2
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
