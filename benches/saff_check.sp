saff check, tt

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../circuits/saff.sp
.include ../circuits/midrail.sp
.temp 25
.param vdd=0.7 cscale=1 rscale=1 wire=0.15f mismatch=0

vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 485p 15p 15p 235p 500p)

* d edges 10 ps before and after the clock edges at 992.5, 1492.5, 2492.5 and 3492.5 ps
vd d 0 pwl(0 0 975p 0 990p {vdd} 1495p {vdd} 1510p 0 2495p 0 2510p {vdd} 3475p {vdd} 3490p 0 5n 0)

* nine flops on one midrail, as on the line
xm ref vdd 0 midrail
xs0 clk d ref q0 vdd 0 saff
xs1 clk d ref q1 vdd 0 saff
xs2 clk d ref q2 vdd 0 saff
xs3 clk d ref q3 vdd 0 saff
xs4 clk d ref q4 vdd 0 saff
xs5 clk d ref q5 vdd 0 saff
xs6 clk d ref q6 vdd 0 saff
xs7 clk d ref q7 vdd 0 saff
xs8 clk d ref q8 vdd 0 saff
cq0 q0 0 2f

.options method=trap
.tran 0.5p 3700p

* expect 1 1 0 0 1 0
.measure tran ref_level find v(ref) at=980p
.measure tran q_a find v(q0) at=1140p
.measure tran q_b find v(q0) at=1640p
.measure tran q_c find v(q0) at=2140p
.measure tran q_d find v(q0) at=2640p
.measure tran q_e find v(q0) at=3140p
.measure tran q_f find v(q0) at=3640p
.measure tran q_rise_delay trig v(clk) val={vdd/2} td=900p rise=1 targ v(q0) val={vdd/2} td=900p rise=1
.measure tran q_fall_delay trig v(clk) val={vdd/2} td=1900p rise=1 targ v(q0) val={vdd/2} td=1900p fall=1
.end
