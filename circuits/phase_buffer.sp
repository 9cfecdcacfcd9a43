.subckt phase_buffer in out vdd vss
Nn1 mid in vss vss nmos_lvt nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(24), 1)} $ threshold sigma near 2 mv against a 15 mv/ps tap edge
Np1 mid in vdd vdd pmos_lvt nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(24), 1)} $ threshold sigma near 2 mv against a 15 mv/ps tap edge
Nn2 out mid vss vss nmos_lvt nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(24), 1)} $ 10 ff sampler in a few ps, delay sigma under 0.1 ps
Np2 out mid vdd vdd pmos_lvt nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(24), 1)} $ 10 ff sampler in a few ps, delay sigma under 0.1 ps
Cw_mid mid vss {wire*cscale}
.ends phase_buffer
