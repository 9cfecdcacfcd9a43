.subckt half_cell in out vbp vbn band0 band1 band2 vdd vss

* starved inverter, a copy of one delay-cell stage
Np_s p1 vbp vdd vdd pmos_slvt nfin=64 delvtrand={mismatch*agauss(0, 0.015/sqrt(64), 1)} $ as delay cell
Np_w mid in p1 vdd pmos_slvt nfin=48 delvtrand={mismatch*agauss(0, 0.015/sqrt(48), 1)} $ as delay cell
Nn_w mid in n1 vss nmos_slvt nfin=48 delvtrand={mismatch*agauss(0, 0.015/sqrt(48), 1)} $ as delay cell
Nn_s n1 vbn vss vss nmos_slvt nfin=64 delvtrand={mismatch*agauss(0, 0.015/sqrt(64), 1)} $ as delay cell
Cf mid vss {20f*cscale} $ as delay cell
Cua mid ka {6f*cscale}
Nba ka band0 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as delay cell
Cub mid kb {12f*cscale}
Nbb kb band1 vss vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ as delay cell
Cuc mid kc {24f*cscale}
Nbc kc band2 vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ as delay cell

* load of the next stage, so the starved edge matches a line node
Nn_l mid_load mid vss vss nmos_slvt nfin=32 delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ with the driver, the 48 fins of a cell stage
Np_l mid_load mid vdd vdd pmos_slvt nfin=32 delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ with the driver, the 48 fins of a cell stage

* clock driver for ten saff clocks
Nn_o out mid vss vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ ten saff clock gates
Np_o out mid vdd vdd pmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ ten saff clock gates

Cw_mid mid vss {wire*cscale}
Cw_p1 p1 vss {wire*cscale}
Cw_n1 n1 vss {wire*cscale}
Cw_ka ka vss {wire*cscale}
Cw_kb kb vss {wire*cscale}
Cw_kc kc vss {wire*cscale}
Cw_load mid_load vss {wire*cscale}
.ends half_cell
