.subckt bias vctrl vbp vbn pump_p pump_n vdd vss

* degenerated reference, current near linear in vctrl
Nn_ref vbp vctrl ns vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ low density, vgs small against the resistor drop
Rdeg ns vss {2k*rscale} $ about 130 ua at the window top, vbn near 0.45 v
Cw_ns ns vss {wire*cscale}

* starving gates, eight times the reference in a 64-fin device
Np_dio vbp vbp vdd vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ diode, 1:8 into 64-fin starving devices
Np_mir vbn vbp vdd vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ copies the reference
Nn_dio vbn vbn vss vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ diode, 1:8 into 64-fin starving devices
Cbp vbp vdd {200f*cscale} $ holds vbp against 20 stages of kickback
Cbn vbn vss {200f*cscale} $ holds vbn against 20 stages of kickback

* pump unit, an eighth of the reference
Np_pm pump_n vbp vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit from the reference
Nn_pdio pump_n pump_n vss vss nmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ diode, a one-fin unit is an eighth
Nn_pm pump_p vbn vss vss nmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit from the reference
Np_pdio pump_p pump_p vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ diode, a one-fin unit is an eighth
Cpp pump_p vdd {50f*cscale} $ quiet pump gates
Cpn pump_n vss {50f*cscale} $ quiet pump gates
.ends bias
