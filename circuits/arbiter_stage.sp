.subckt arbiter_stage in out vbs fast vdd vss

* local bias filter
* the two chains share vbs, and each edge kicks it through its starving device's gate; the filter keeps the kicks
* of one chain off the other's stages
Rgate vbs gate {5k*rscale}
Cgate gate vss {10f*cscale}

* starved fall, only this edge is timed
Np_pull x in vdd vdd pmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ untimed rise a little faster than the timed fall at every corner, so the chain keeps its duty
Nn_switch x in ns vss nmos_slvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ as the starving device, low drop at full current
Nn_starve ns gate vss vss nmos_slvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ half the trim's diode
Nn_bypass ns fast vss vss nmos_slvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ full current when the stage is not selected; its gate swings, not the bias
Cx x vss {3f*cscale} $ sets the starved excess near 6 ps at mid code

* restoring inverter
Np_out out x vdd vdd pmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ drives the next switch and a leg at about fanout three
Nn_out out x vss vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ drives the next switch and a leg at about fanout three

Cw_gate gate vss {wire*cscale}
Cw_x x vss {wire*cscale}
Cw_ns ns vss {wire*cscale}
.ends arbiter_stage
