.subckt arbiter_source in out en enb vdd vss

* two legs of the comparator's source as one, their internal nodes being the same by symmetry
Np_in top in vdd vdd pmos_lvt nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(64), 1)} $ two legs of 32 fins, delay sigma near 0.7%
Np_enable out enb top vdd pmos_lvt nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(64), 1)} $ as the input device
Nn_enable out en bottom vss nmos_lvt nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(64), 1)} $ as the input device
Nn_in bottom in vss vss nmos_lvt nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(64), 1)} $ two legs of 32 fins, delay sigma near 0.7%

Cw_top top vss {wire*cscale}
Cw_bottom bottom vss {wire*cscale}
.ends arbiter_source
