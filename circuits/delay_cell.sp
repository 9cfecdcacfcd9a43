.subckt delay_cell in out vbp vbn band0 band1 band2 vdd vss

* first starved inverter
Np_s1 p1 vbp vdd vdd pmos_slvt nfin=120 asej={120*fin_area} adej={120*fin_area} psej={120*fin_perimeter} pdej={120*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(120), 1)} $ starving, near 1 ma at lock for a cell sigma under 0.6 ps
Np_w1 mid in p1 vdd pmos_slvt nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(128), 1)} $ switch, twice 64 fins took 10% off band 0 at ss_hot
Nn_w1 mid in n1 vss nmos_slvt nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(128), 1)} $ switch, twice 64 fins took 10% off band 0 at ss_hot
Nn_s1 n1 vbn vss vss nmos_slvt nfin=120 asej={120*fin_area} adej={120*fin_area} psej={120*fin_perimeter} pdej={120*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(120), 1)} $ starving, near 1 ma at lock for a cell sigma under 0.6 ps
Cf1 mid vss {28f*cscale} $ fixed node load, sets the stage current at lock; the switches' diffusion adds about 9 ff
Cu1a mid k1a {16f*cscale}
Nb1a k1a band0 vss vss nmos_slvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ one unit, r*c well under a stage
Cu1b mid k1b {32f*cscale}
Nb1b k1b band1 vss vss nmos_slvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ two units
Cu1c mid k1c {64f*cscale}
Nb1c k1c band2 vss vss nmos_slvt nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(64), 1)} $ four units

* second starved inverter
Np_s2 p2 vbp vdd vdd pmos_slvt nfin=120 asej={120*fin_area} adej={120*fin_area} psej={120*fin_perimeter} pdej={120*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(120), 1)} $ as first stage
Np_w2 out mid p2 vdd pmos_slvt nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(128), 1)} $ as first stage
Nn_w2 out mid n2 vss nmos_slvt nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(128), 1)} $ as first stage
Nn_s2 n2 vbn vss vss nmos_slvt nfin=120 asej={120*fin_area} adej={120*fin_area} psej={120*fin_perimeter} pdej={120*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(120), 1)} $ as first stage
Cf2 out vss {22.4f*cscale} $ fixed node load; 28 ff less the arbiter buffer's gate, matched at ss_hot, where the range and self-test margins are least
Cu2a out k2a {16f*cscale}
Nb2a k2a band0 vss vss nmos_slvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ one unit
Cu2b out k2b {32f*cscale}
Nb2b k2b band1 vss vss nmos_slvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ two units
Cu2c out k2c {64f*cscale}
Nb2c k2c band2 vss vss nmos_slvt nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(64), 1)} $ four units

* wire load
Cw_mid mid vss {wire*cscale}
Cw_p1 p1 vss {wire*cscale}
Cw_n1 n1 vss {wire*cscale}
Cw_p2 p2 vss {wire*cscale}
Cw_n2 n2 vss {wire*cscale}
Cw_k1a k1a vss {wire*cscale}
Cw_k1b k1b vss {wire*cscale}
Cw_k1c k1c vss {wire*cscale}
Cw_k2a k2a vss {wire*cscale}
Cw_k2b k2b vss {wire*cscale}
Cw_k2c k2c vss {wire*cscale}
.ends delay_cell
