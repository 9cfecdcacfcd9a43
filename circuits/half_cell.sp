.subckt half_cell in out vbp vbn band0 band1 band2 vdd vss

* starved inverter, a copy of the first stage of a delay cell
Np_s p1 vbp vdd vdd pmos_slvt nfin=120 asej={120*fin_area} adej={120*fin_area} psej={120*fin_perimeter} pdej={120*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(120), 1)} $ as delay cell
Np_w mid in p1 vdd pmos_slvt nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(128), 1)} $ as delay cell
Nn_w mid in n1 vss nmos_slvt nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(128), 1)} $ as delay cell
Nn_s n1 vbn vss vss nmos_slvt nfin=120 asej={120*fin_area} adej={120*fin_area} psej={120*fin_perimeter} pdej={120*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(120), 1)} $ as delay cell
Cf mid vss {22f*cscale} $ less than a cell's 28 ff, which takes back the driver's and sampler's own delay, so sampling lands at half a cell
Cua mid ka {16f*cscale}
Nba ka band0 vss vss nmos_slvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ as delay cell
Cub mid kb {32f*cscale}
Nbb kb band1 vss vss nmos_slvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ as delay cell
Cuc mid kc {64f*cscale}
Nbc kc band2 vss vss nmos_slvt nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(64), 1)} $ as delay cell

* load of the next stage, so the starved edge matches a line node
Nn_l mid_load mid vss vss nmos_slvt nfin=112 asej={112*fin_area} adej={112*fin_area} psej={112*fin_perimeter} pdej={112*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(112), 1)} $ with the driver, the 128 nmos fins of a cell stage
Np_l mid_load mid vdd vdd pmos_slvt nfin=84 asej={84*fin_area} adej={84*fin_area} psej={84*fin_perimeter} pdej={84*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(84), 1)} $ with the driver, the 128 pmos fins of a cell stage

* clock driver for eleven saff clocks
* the p-heavy trip point takes back the saff's own decision time, so the sampling edge lands at half a cell
Nn_o out mid vss vss nmos_slvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ precharge edge only, keeps the trip point high
Np_o out mid vdd vdd pmos_slvt nfin=44 asej={44*fin_area} adej={44*fin_area} psej={44*fin_perimeter} pdej={44*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(44), 1)} $ trip point above mid-rail, so the slow falling mid fires it early

Cw_mid mid vss {wire*cscale}
Cw_p1 p1 vss {wire*cscale}
Cw_n1 n1 vss {wire*cscale}
Cw_ka ka vss {wire*cscale}
Cw_kb kb vss {wire*cscale}
Cw_kc kc vss {wire*cscale}
Cw_load mid_load vss {wire*cscale}
.ends half_cell
