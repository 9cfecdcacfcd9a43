bias and pump currents over vctrl at every code
.include include.sp
.csparam wire_used={wire}

* a pump at each code with down alone on; each drives vctrl through its own ammeter, all from one bias and one sweep
.subckt codes m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 vt up upb dn dnb ready pump_p pump_n vdd vss
x0 up upb dn dnb vss vss vss vss ready m0 vt pump_p pump_n vdd vss charge_pump
x1 up upb dn dnb vdd vss vss vss ready m1 vt pump_p pump_n vdd vss charge_pump
x2 up upb dn dnb vss vdd vss vss ready m2 vt pump_p pump_n vdd vss charge_pump
x3 up upb dn dnb vdd vdd vss vss ready m3 vt pump_p pump_n vdd vss charge_pump
x4 up upb dn dnb vss vss vdd vss ready m4 vt pump_p pump_n vdd vss charge_pump
x5 up upb dn dnb vdd vss vdd vss ready m5 vt pump_p pump_n vdd vss charge_pump
x6 up upb dn dnb vss vdd vdd vss ready m6 vt pump_p pump_n vdd vss charge_pump
x7 up upb dn dnb vdd vdd vdd vss ready m7 vt pump_p pump_n vdd vss charge_pump
x8 up upb dn dnb vss vss vss vdd ready m8 vt pump_p pump_n vdd vss charge_pump
x9 up upb dn dnb vdd vss vss vdd ready m9 vt pump_p pump_n vdd vss charge_pump
x10 up upb dn dnb vss vdd vss vdd ready m10 vt pump_p pump_n vdd vss charge_pump
x11 up upb dn dnb vdd vdd vss vdd ready m11 vt pump_p pump_n vdd vss charge_pump
x12 up upb dn dnb vss vss vdd vdd ready m12 vt pump_p pump_n vdd vss charge_pump
x13 up upb dn dnb vdd vss vdd vdd ready m13 vt pump_p pump_n vdd vss charge_pump
x14 up upb dn dnb vss vdd vdd vdd ready m14 vt pump_p pump_n vdd vss charge_pump
x15 up upb dn dnb vdd vdd vdd vdd ready m15 vt pump_p pump_n vdd vss charge_pump
.ends codes

vsupply vdd 0 {vdd}
vc vctrl 0 {vdd/2}
xbias vctrl vbp vbn pump_p pump_n vdd 0 bias
xtop vt vdd 0 vtop
xdn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vt 0 vdd vdd 0 vdd pump_p pump_n vdd 0 codes
vd0 vctrl d0 0
vd1 vctrl d1 0
vd2 vctrl d2 0
vd3 vctrl d3 0
vd4 vctrl d4 0
vd5 vctrl d5 0
vd6 vctrl d6 0
vd7 vctrl d7 0
vd8 vctrl d8 0
vd9 vctrl d9 0
vd10 vctrl d10 0
vd11 vctrl d11 0
vd12 vctrl d12 0
vd13 vctrl d13 0
vd14 vctrl d14 0
vd15 vctrl d15 0
vidle vctrl idle 0
xidle 0 vdd 0 vdd vdd vdd vdd 0 vdd idle vt pump_p pump_n vdd 0 charge_pump

.dc vc {vstart} {vdd} {vstep}
.control
set wr_vecnames
set wr_singlescale
run
wrdata model_pump.txt v(vt) v(vbp) v(vbn) vidle#branch vd0#branch vd1#branch vd2#branch vd3#branch vd4#branch vd5#branch vd6#branch vd7#branch vd8#branch vd9#branch vd10#branch vd11#branch vd12#branch vd13#branch vd14#branch vd15#branch
rusage all
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
