charge pump matching loop, step of vctrl with both switches dumping
.include include.sp
.csparam wire_used={wire}

vsupply vdd 0 {vdd}
vready ready 0 {vdd}
vcode0 icode0 0 {icode0*vdd}
vcode1 icode1 0 {icode1*vdd}
vcode2 icode2 0 {icode2*vdd}
vcode3 icode3 0 {icode3*vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* the dump node must follow vctrl within a few ns, a fraction of the loop's time constant
vctrl vctrl 0 pwl(0 {vc} 2n {vc} 2.01n {vc+step})

xcp up upb dn dnb icode0 icode1 icode2 icode3 ready vctrl vt pump_p pump_n vdd 0 charge_pump
xbias vctrl vbp vbn pump_p pump_n vdd 0 bias
xvtop vt vdd 0 vtop

.options method=trap reltol=1e-4
.csparam stop={stop}
.control
set wr_vecnames
set wr_singlescale
tran 2p $&stop 0 2p
wrdata pump_match_step.txt v(vctrl) v(xcp.dump) v(xcp.match_out) v(xcp.up_gate)
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
