.subckt arbiter_buffer_dummy in vdd vss

* the arbiter buffer's input load and nothing more; fins set so a tap's edges move by under 0.04 ps against the
* real buffer at every corner, the channel charge standing in for the real input's miller charge
Np_load vdd in vdd vdd pmos_lvt nfin=72 asej={72*fin_area} adej={72*fin_area} psej={72*fin_perimeter} pdej={72*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(72), 1)} $ the buffer's 64-fin input device and its miller charge, matched on the rising tap edge
Nn_load vss in vss vss nmos_lvt nfin=61 asej={61*fin_area} adej={61*fin_area} psej={61*fin_perimeter} pdej={61*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(61), 1)} $ the buffer's 64-fin input device and its miller charge, matched on the falling tap edge
.ends arbiter_buffer_dummy
