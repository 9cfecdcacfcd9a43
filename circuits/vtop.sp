.subckt vtop out vdd vss
R_top vdd out {2.2k*rscale} $ 100 ua, 1.5 kohm source so the preset settles in a few ns
R_bottom out vss {4.9k*rscale} $ out at 0.69 vdd, 56 mv under the window top at 0.665 v, ratio free of rscale
C_hold out vss {1p*cscale} $ charge reservoir for the preset
.ends vtop
