charge pump currents with the switches held
.include include.sp
.csparam wire_used={wire}

vsupply vdd 0 {vdd}
vready ready 0 {vdd}
vcode0 icode0 0 {icode0*vdd}
vcode1 icode1 0 {icode1*vdd}
vcode2 icode2 0 {icode2*vdd}
vcode3 icode3 0 {icode3*vdd}
vctrl vctrl 0 {start}

* both dump at the operating point; the transient then switches both to vctrl
vup up 0 dc 0 pwl(0 0 20p 0 30p {vdd})
vupb upb 0 dc {vdd} pwl(0 {vdd} 20p {vdd} 30p 0)
vdn dn 0 dc 0 pwl(0 0 20p 0 30p {vdd})
vdnb dnb 0 dc {vdd} pwl(0 {vdd} 20p {vdd} 30p 0)

xbias vctrl vbp vbn pump_p pump_n vdd 0 bias
xcp up upb dn dnb icode0 icode1 icode2 icode3 ready vctrl vt pump_p pump_n vdd 0 charge_pump
xvtop vt vdd 0 vtop
Cw_vt vt 0 {wire*cscale}

* include.sp sets rshunt, a gohm or so from every node, which steadies the operating point and adds under
* 0.6 na to the vctrl current
.options method=trap reltol=1e-4
.csparam level={vdd}
.csparam low={low}
.csparam step={step}
.control
set wr_vecnames
set wr_singlescale
op
print v(vt)
dc vctrl $&low 0.6 0.01
wrdata pump_off.txt i(vctrl)
alter vdn dc=$&level
alter vdnb dc=0
dc vctrl 0.6 $&low -0.01
wrdata pump_down.txt i(vctrl)
alter vdn dc=0
alter vdnb dc=$&level

* dn alone is swept downward from the last idle point, a small first step for the solver

* up minus dn with both on, from the idle balance; the dump node holds while neither switch feeds it
foreach point 0.30 0.35 0.40 0.45 0.50 0.55
  alter vctrl dc=$point
  tran $&step 200p 0 $&step
  meas tran net avg i(vctrl) from=120p to=200p
  echo "both $point $&net"
end
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
