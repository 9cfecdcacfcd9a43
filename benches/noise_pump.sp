charge pump noise into vctrl with up and down both on
* include.sp sets the corner, the circuits, vlock and the icode bits
.include include.sp
.csparam wire_used={wire}

vsupply vdd 0 {vdd}
vready ready 0 {vdd}
vi0 i0 0 {icode0*vdd}
vi1 i1 0 {icode1*vdd}
vi2 i2 0 {icode2*vdd}
vi3 i3 0 {icode3*vdd}
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
xtop vt vdd 0 vtop
xbias vctrl vbp vbn pump_p pump_n vdd 0 bias
xpump up upb dn dnb i0 i1 i2 i3 ready vctrl vt pump_p pump_n vdd 0 charge_pump

* vctrl held at the lock point; the sense output is the current the pump drives into it
vcontrol vctrl 0 dc {vlock} ac 1
hsense sense 0 vcontrol 1

* as in the cell noise deck, the operating point goes straight to source stepping
.options gminsteps=0
.control
op
print i(vcontrol) v(vbp) v(vbn) v(pump_p) v(pump_n)
noise v(sense) vcontrol dec 10 1k 10g 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise_pump.txt all
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
