.subckt arbiter_buffer_dummy in vdd vss

* the arbiter buffer's input load alone, as a gate load a side; the fins stand in for the real input's miller
* charge and keep a tap's edges within 0.04 ps of a tap with the real buffer at every corner
Np_load vdd in vdd vdd pmos_lvt nfin=72 asej={72*fin_area} adej={72*fin_area} psej={72*fin_perimeter} pdej={72*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(72), 1)} $ with the nmos, the real buffer's input charge on both tap edges
Nn_load vss in vss vss nmos_lvt nfin=61 asej={61*fin_area} adej={61*fin_area} psej={61*fin_perimeter} pdej={61*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(61), 1)} $ with the pmos, the real buffer's input charge on both tap edges
.ends arbiter_buffer_dummy
