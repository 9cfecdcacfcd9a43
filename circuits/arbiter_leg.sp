.subckt arbiter_leg in out en enb vdd vss

Np_in top in vdd vdd pmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ fast edge into the shared node
Np_enable out enb top vdd pmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ as the input device
Nn_enable out en bottom vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ as the input device
Nn_in bottom in vss vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ fast edge into the shared node

Cw_top top vss {wire*cscale}
Cw_bottom bottom vss {wire*cscale}
.ends arbiter_leg
