.subckt count_unit in out vdd vss
Nn1 out in vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ pulls down
Np1 out in vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ pulls up
.ends count_unit
