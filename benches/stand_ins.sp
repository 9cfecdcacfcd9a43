* behavioural detector and pump, a stepping stone for closing the loop before the transistor blocks

.subckt pfd ck_ref ck_fb start ready up upb dn dnb vdd vss
aadc [ck_ref ck_fb start] [dref dfb dstart] adc
ainv dstart dstart_n inv
aready dstart dref zero dstart_n dready dready_n dff
aup dready dref zero dreset dup dup_n dff
adn dready dfb zero dreset ddn ddn_n dff
aboth [dup ddn] dboth and_slow
aclear [dboth dready_n] dreset or
adac [dready dup dup_n ddn ddn_n] [ready up upb dn dnb] dac
azero zero fixed0
.model adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-13 fall_delay=1e-13)
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=1e-11 t_fall=1e-11)
.model inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model dff d_dff(clk_delay=1e-11 set_delay=1e-12 reset_delay=1e-11)
.model and_slow d_and(rise_delay=2.5e-11 fall_delay=1e-12)
.model or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model fixed0 d_pulldown
.ends pfd

.subckt charge_pump up upb dn dnb icode0 icode1 icode2 ready vctrl vtop pump_p pump_n vdd vss
.param unit=10u
Bpump vss vctrl I = unit*(4 + (v(icode0) + 2*v(icode1) + 4*v(icode2))/v(vdd,vss))*(v(up) - v(dn))/v(vdd,vss)
Bpreset vctrl vtop I = (1 - v(ready)/v(vdd,vss))*v(vctrl,vtop)/1k
.ends charge_pump
