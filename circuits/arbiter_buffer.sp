.subckt arbiter_buffer in out vdd vss
Nn1 mid in vss vss nmos_lvt nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(64), 1)} $ threshold sigma near 1.3 mv against a 10 mv/ps tap edge at lock
Np1 mid in vdd vdd pmos_lvt nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(64), 1)} $ threshold sigma near 1.3 mv against a 10 mv/ps tap edge at lock
Nn2 out mid vss vss nmos_lvt nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(48), 1)} $ drives the arbiter's four source legs, about 16 ff
Np2 out mid vdd vdd pmos_lvt nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(48), 1)} $ drives the arbiter's four source legs, about 16 ff
Cw_mid mid vss {wire*cscale}
.ends arbiter_buffer
