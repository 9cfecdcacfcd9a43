.subckt phase_buffer in out vdd vss
Nn1 mid in vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ light tap load
Np1 mid in vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ light tap load
Nn2 out mid vss vss nmos_lvt nfin=6 delvtrand={mismatch*agauss(0, 0.015/sqrt(6), 1)} $ 10 ff sampler in about 15 ps
Np2 out mid vdd vdd pmos_lvt nfin=6 delvtrand={mismatch*agauss(0, 0.015/sqrt(6), 1)} $ 10 ff sampler in about 15 ps
Cw_mid mid vss {wire*cscale}
.ends phase_buffer
