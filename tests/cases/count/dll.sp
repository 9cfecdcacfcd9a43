.subckt dll in out vdd vss
x1 in a vdd vss count_pair
x2 a b vdd vss count_pair
x3 b c vdd vss count_unit
Nn1 c vdd out vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ pass
Cload out vss {2f*cscale}
.ends dll
