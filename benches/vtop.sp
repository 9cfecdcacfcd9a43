preset voltage from vtop
.include include.sp
.csparam wire_used={wire}

vsupply vdd 0 {vdd}
xvtop vpre vdd 0 vtop
Cw_vpre vpre 0 {wire*cscale}

.control
op
print v(vpre)
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
