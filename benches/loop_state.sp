bias and pump at the preset
* include.sp sets the corner, the circuits, vpre, the held vctrl (vhold) and the pump code
.include include.sp
.csparam wire_used={wire}

vsupply vdd 0 {vdd}
vc vctrl 0 {vhold}
vt vt 0 {vpre}
vready ready 0 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vi0 i0 0 {icode0*vdd}
vi1 i1 0 {icode1*vdd}
vi2 i2 0 {icode2*vdd}
vi3 i3 0 {icode3*vdd}
xbias vctrl vbp vbn pump_p pump_n vdd 0 bias
xcp up upb dn dnb i0 i1 i2 i3 ready vctrl vt pump_p pump_n vdd 0 charge_pump

.control
op
print all
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
