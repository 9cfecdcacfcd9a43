charge pump check at tt, zero skew at vctrl 0.35 v

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../circuits/bias.sp
.include ../circuits/charge_pump.sp
.temp 25
.param vdd=0.7 cscale=1 rscale=1 wire=0.15f mismatch=0
.option method=trap reltol=1e-4

* supplies and codes
Vsupply vdd 0 {vdd}
Vready ready 0 {vdd}
Vtop vtop 0 {vdd-0.15}
Vcode0 icode0 0 0
Vcode1 icode1 0 0
Vcode2 icode2 0 0

* detector pulses, both high for 40 ps each cycle
Vpulse pulse_low 0 PULSE({vdd} 0 100p 15p 15p 40p 500p)
Vpulse_bar pulse_high 0 PULSE(0 {vdd} 100p 15p 15p 40p 500p)
Np_pulse pulse pulse_low vdd vdd pmos_lvt nfin=4
Nn_pulse pulse pulse_low 0 0 nmos_lvt nfin=4
Np_pulse_bar pulse_bar pulse_high vdd vdd pmos_lvt nfin=4
Nn_pulse_bar pulse_bar pulse_high 0 0 nmos_lvt nfin=4

* both pulses, up alone and dn alone, each pump on its own 1 pf
Xbias_both vboth vbp_both vbn_both pump_p_both pump_n_both vdd 0 bias
Xpump_both pulse pulse_bar pulse pulse_bar icode0 icode1 icode2 ready vboth vtop pump_p_both pump_n_both vdd 0 charge_pump
Vsense_both vboth cap_both 0
Cloop_both cap_both 0 {1p*cscale}
Xbias_up vup vbp_up vbn_up pump_p_up pump_n_up vdd 0 bias
Xpump_up pulse pulse_bar 0 vdd icode0 icode1 icode2 ready vup vtop pump_p_up pump_n_up vdd 0 charge_pump
Vsense_up vup cap_up 0
Cloop_up cap_up 0 {1p*cscale}
Xbias_dn vdn vbp_dn vbn_dn pump_p_dn pump_n_dn vdd 0 bias
Xpump_dn 0 vdd pulse pulse_bar icode0 icode1 icode2 ready vdn vtop pump_p_dn pump_n_dn vdd 0 charge_pump
Vsense_dn vdn cap_dn 0
Cloop_dn cap_dn 0 {1p*cscale}

* pump current with up held high and vctrl held at 0.35 v
Xbias_static vstatic vbp_static vbn_static pump_p_static pump_n_static vdd 0 bias
Xpump_static vdd 0 0 vdd icode0 icode1 icode2 ready vstatic vtop pump_p_static pump_n_static vdd 0 charge_pump
Vstatic vstatic 0 0.35

.ic v(vboth)=0.35 v(cap_both)=0.35 v(vup)=0.35 v(cap_up)=0.35 v(vdn)=0.35 v(cap_dn)=0.35
.tran 0.5p 3n

.control
pre_set num_threads=1
pre_set ng_nomodcheck
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
run

* four whole cycles after the first nanosecond
meas tran charge_both integ i(vsense_both) from=1n to=3n
meas tran charge_up integ i(vsense_up) from=1n to=3n
meas tran charge_dn integ i(vsense_dn) from=1n to=3n
meas tran pump_current avg i(vstatic) from=1n to=3n
let net_charge = charge_both / 4
let offset = net_charge / pump_current
print net_charge pump_current offset

* a missing measurement leaves its check uncounted, so the deck cannot pass by accident
let passed = 0
if pump_current > 15u & pump_current < 35u
  let passed = passed + 1
else
  echo "fail: pump current at 0.35 v outside 15 to 35 ua"
end
if abs(offset) < 1.5e-12
  let passed = passed + 1
else
  echo "fail: net charge at zero skew above 1.5 ps of pump current"
end
if charge_up > 0 & charge_dn < 0
  let passed = passed + 1
else
  echo "fail: up alone must charge vctrl and dn alone discharge it"
end
if passed = 3
  echo "pump check passed"
else
  echo "pump check failed"
end
.endc

.end
