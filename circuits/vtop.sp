.subckt vtop out vdd vss
R_top vdd out {1.5k*rscale} $ 100 ua, 1.2 kohm source so the preset settles in 8 ns
R_bottom out vss {5.5k*rscale} $ out at 11/14 of vdd, 0.55 v at 0.70 v
C_hold out vss {1p*cscale} $ charge reservoir for the preset
.ends vtop
