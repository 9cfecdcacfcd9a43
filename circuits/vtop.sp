.subckt vtop out vdd vss
R_top vdd out {1.1k*rscale} $ 200 ua, 0.76 kohm source so a drained vctrl is back within 2 mv by the first band vote
R_bottom out vss {2.45k*rscale} $ out at 0.69 vdd, 56 mv under the window top at 0.665 v, ratio free of rscale
C_hold out vss {0.5p*cscale} $ quiet vpre, small since it slows the recovery from a drained vctrl
.ends vtop
