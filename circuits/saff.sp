.subckt saff clk d ref q vdd vss

* tap inverter
* the inverter keeps pair kickback off the line, and its delay centres the aperture on the clock edge
Np_tap tap_b d vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one fin, the only load on the tap
Nn_tap tap_b d vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one fin, same ratio as midrail so ref sits at its trip point

* strongarm front
* d arrives inverted, so ref sits on the set side and a high d pulls latch_set down
Nn_tail tail clk vss vss nmos_slvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ four times the pair, fast pull at the edge
Nn_in_set sense_set ref tail vss nmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ slvt for headroom at mid rail
Nn_in_reset sense_reset tap_b tail vss nmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ matches the ref side
Nn_x_set latch_set latch_reset sense_set vss nmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ small, regeneration set by node load
Nn_x_reset latch_reset latch_set sense_reset vss nmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ small, regeneration set by node load
Np_x_set latch_set latch_reset vdd vdd pmos_slvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ holds the high side
Np_x_reset latch_reset latch_set vdd vdd pmos_slvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ holds the high side

* precharge while clk low
Np_pre_set latch_set clk vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ resets within a quarter period
Np_pre_reset latch_reset clk vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ resets within a quarter period
Np_pre_sense_set sense_set clk vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ clears memory of the last decision
Np_pre_sense_reset sense_reset clk vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ clears memory of the last decision

* nand latch
Np_q_set q latch_set vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ light load on the latch node
Np_q_hold q qb vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ light load on the latch node
Nn_q_set q latch_set q_stack vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ light load on the latch node
Nn_q_hold q_stack qb vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ light load on the latch node
Np_qb_reset qb latch_reset vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ mirrors the q gate
Np_qb_hold qb q vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ mirrors the q gate
Nn_qb_reset qb latch_reset qb_stack vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ mirrors the q gate
Nn_qb_hold qb_stack q vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ mirrors the q gate

* wire load
Cw_tap_b tap_b vss {wire*cscale}
Cw_tail tail vss {wire*cscale}
Cw_sense_set sense_set vss {wire*cscale}
Cw_sense_reset sense_reset vss {wire*cscale}
Cw_latch_set latch_set vss {wire*cscale}
Cw_latch_reset latch_reset vss {wire*cscale}
Cw_qb qb vss {wire*cscale}
Cw_q_stack q_stack vss {wire*cscale}
Cw_qb_stack qb_stack vss {wire*cscale}
.ends saff
