.subckt count_pair in out vdd vss
x1 in mid vdd vss count_unit
x2 mid out vdd vss count_unit
Nn1 mid vss vss vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ gate load
Rdrop mid out {1k*rscale}
Cw_mid mid vss {wire*cscale}
.ends count_pair
