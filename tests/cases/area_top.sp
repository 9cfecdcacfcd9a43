.subckt area_top in out vdd vss
x1 in a vdd vss area_leaf
x2 a out vdd vss area_leaf
Cbig a vss {1p*cscale} $ held node
Cw_a a vss {wire*cscale}
.ends area_top
.subckt area_leaf in out vdd vss
Nn1 out in vss vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ pulls down
Np1 out in vdd vdd pmos_lvt nfin=6 delvtrand={mismatch*agauss(0, 0.015/sqrt(6), 1)} $ pulls up
Cu out vss {20f*cscale}
Rk out vss {2.5k*rscale}
Cw_mid out vss {wire*cscale}
.ends area_leaf
