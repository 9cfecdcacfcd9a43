preset voltage from vtop
.include include.sp

vsupply vdd 0 {vdd}
xvtop vpre vdd 0 vtop
Cw_vpre vpre 0 {wire*cscale}

.control
op
print v(vpre)
echo DONE
.endc
.end
