.subckt arbiter_leg in out en enb vdd vss

Np_in top in vdd vdd pmos_lvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ fast edge into the shared node, delay sigma near 1%
Np_enable out enb top vdd pmos_lvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ as the input device
Nn_enable out en bottom vss nmos_lvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ as the input device
Nn_in bottom in vss vss nmos_lvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ fast edge into the shared node, delay sigma near 1%

Cw_top top vss {wire*cscale}
Cw_bottom bottom vss {wire*cscale}
.ends arbiter_leg
