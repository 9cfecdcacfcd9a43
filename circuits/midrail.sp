.subckt midrail out vdd vss

* shorted copy of the saff tap inverter
Np_top out out vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one fin keeps the standing current low
Nn_bottom out out vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one fin, as the tap inverter
Cdecap out vss {20f*cscale} $ soaks up kickback from nine pairs
.ends midrail
