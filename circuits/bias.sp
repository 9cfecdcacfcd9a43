.subckt bias vctrl vbp vbn pump_p pump_n vdd vss

* degenerated reference, current near (vctrl - vt)/r
Nn_ref ref vctrl ns vss nmos_slvt nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(64), 1)} $ weak inversion, 1/gm under a fifth of the resistor
Rdeg ns vss {2.7k*rscale} $ about 100 ua at vpre at tt
Np_ref ref ref vdd vdd pmos_slvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ low density, keeps Nn_ref saturated at vpre
Cw_ns ns vss {wire*cscale}
Cw_ref ref vss {wire*cscale}

* starving gates
* the reference runs into its own light diode and is copied twice, because vbp sits too low to take its drain
Np_mir vbn ref vdd vdd pmos_slvt nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(64), 1)} $ twice the reference, fast vbn
Nn_dio vbn vbn vss vss nmos_slvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ diode, 1:7.5 into 120-fin starving devices
Nn_mir vbp vbn vss vss nmos_slvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ copies the vbn diode
Np_dio vbp vbp vdd vdd pmos_slvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ diode, 1:7.5 into 120-fin starving devices
Cbp vbp vdd {100f*cscale} $ against kickback, bias settles within a nanosecond
Cbn vbn vss {100f*cscale} $ against kickback, bias settles within a nanosecond

* pump unit, an eighth of the reference
Np_pm pump_n vbp vdd vdd pmos_slvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit from the reference
Nn_pdio pump_n pump_n vss vss nmos_slvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ diode, a one-fin unit is an eighth
Nn_pm pump_p vbn vss vss nmos_slvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit from the reference
Np_pdio pump_p pump_p vdd vdd pmos_slvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ diode, a one-fin unit is an eighth
Cpp pump_p vdd {50f*cscale} $ quiet pump gates
Cpn pump_n vss {50f*cscale} $ quiet pump gates
.ends bias
