.subckt area_nested in out vdd vss
x1 in a vdd vss area_pair
x2 a out vdd vss area_pair
Cw_a a vss {wire*cscale}
.ends area_nested
.subckt area_pair in out vdd vss
x1 in b vdd vss area_unit
x2 b c vdd vss area_unit
x3 c out vdd vss area_unit
Nn1 c in vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ weak pull-down
Cw_b b vss {wire*cscale}
Cw_c c vss {wire*cscale}
.ends area_pair
.subckt area_unit in out vdd vss
Nn1 out in vss vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ pulls down
Np1 out in vdd vdd pmos_lvt nfin=6 delvtrand={mismatch*agauss(0, 0.015/sqrt(6), 1)} $ pulls up
.ends area_unit
