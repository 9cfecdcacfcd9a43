closed loop at tt on the transistor line with the behavioural detector and pump
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 cscale=1 rscale=1 wire=0.15f mismatch=0
.param band=4 preset=0.46
.include ../circuits/preamp.sp
.include ../circuits/delay_cell.sp
.include ../circuits/bias.sp
.include ../circuits/vtop.sp
.include ../circuits/saff.sp
.include ../circuits/midrail.sp
.include ../circuits/half_cell.sp
.include ../circuits/arbiter.sp
.include ../circuits/divider.sp
.include ../circuits/phase_buffer.sp
.include ../circuits/delay_line.sp
.include ../circuits/dll.sp
.include stand_ins.sp

vsupply vdd 0 {vdd}
vb0 b0 0 {vdd*(band%2)}
vb1 b1 0 {vdd*(floor(band/2)%2)}
vb2 b2 0 {vdd*floor(band/4)}
vi0 i0 0 {vdd}
vi1 i1 0 {vdd}
vi2 i2 0 0
vws0 ws0 0 0
vws1 ws1 0 0
vbt bt 0 0
vstart start 0 pwl(0 0 100p 0 115p {vdd})
vsrc src 0 pulse(0 {vdd} 50p 15p 15p 235p 500p)
xdrive src ref vdd 0 phase_buffer
xdll ref start b0 b1 b2 i0 i1 i2 ws0 ws1 bt p045 p090 p135 p180 p225 p270 p315 p360 clk4 w1 w2 w3 w4 w5 w6 w7 w8 late ready vctrl vdd 0 dll
Cs1 p045 0 {10f*cscale}
Cs2 p090 0 {10f*cscale}
Cs3 p135 0 {10f*cscale}
Cs4 p180 0 {10f*cscale}
Cs5 p225 0 {10f*cscale}
Cs6 p270 0 {10f*cscale}
Cs7 p315 0 {10f*cscale}
Cs8 p360 0 {10f*cscale}
.ic v(vctrl)={preset}
* rshunt gives the divider dynamic nodes a dc path
.options method=trap rshunt=1e9

.control
set wr_vecnames
set wr_singlescale
tran 0.5p 30n 0 1p
wrdata loop_stand_in.txt v(xdll.ck000) v(xdll.ck360) v(vctrl) v(ready)
meas tran e_late trig v(xdll.ck000) val=0.35 rise=55 targ v(xdll.ck360) val=0.35 rise=55
print e_late
.endc
.end
