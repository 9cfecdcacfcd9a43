.subckt arbiter_sampler clk d ref q vdd vss

* tap inverter
* the inverter keeps pair kickback off the line, and its delay centres the aperture on the clock edge
Np_tap tap_b d vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ four fins, threshold sigma near 5 mv on the data edge
Nn_tap tap_b d vss vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ four fins, same ratio as midrail so ref sits at its trip point

* strongarm front
* d arrives inverted, so ref sits on the set side and a high d pulls latch_set down
Nn_tail tail clk vss vss nmos_slvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ four times the pair, fast pull at the edge
Nn_in_set sense_set ref tail vss nmos_slvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ slvt for headroom at mid rail; eight fins for a pair sigma near 5 mv
Nn_in_reset sense_reset tap_b tail vss nmos_slvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ matches the ref side
Nn_x_set latch_set latch_reset sense_set vss nmos_slvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ as the pair, regeneration set by node load
Nn_x_reset latch_reset latch_set sense_reset vss nmos_slvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ as the pair, regeneration set by node load
Np_x_set latch_set latch_reset vdd vdd pmos_slvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ holds the high side
Np_x_reset latch_reset latch_set vdd vdd pmos_slvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ holds the high side

* precharge while clk low
Np_pre_set latch_set clk vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ resets within a quarter period
Np_pre_reset latch_reset clk vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ resets within a quarter period
Np_pre_sense_set sense_set clk vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ clears memory of the last decision
Np_pre_sense_reset sense_reset clk vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ clears memory of the last decision

* latch outputs buffered, so the held decision does not load either side of the next one
Np_set_high set_high latch_set vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ the same light load on each latch node
Nn_set_high set_high latch_set vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ the same light load on each latch node
Np_reset_high reset_high latch_reset vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ the same light load on each latch node
Nn_reset_high reset_high latch_reset vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ the same light load on each latch node

* nor latch
Np_q_reset q_top reset_high vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ twice the pull-down, as it sits in a stack
Np_q_hold q qb q_top vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ twice the pull-down, as it sits in a stack
Nn_q_reset q reset_high vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ light, drives one inverter
Nn_q_hold q qb vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ light, drives one inverter
Np_qb_set qb_top set_high vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ mirrors the q gate
Np_qb_hold qb q qb_top vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ mirrors the q gate
Nn_qb_set qb set_high vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ mirrors the q gate
Nn_qb_hold qb q vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ mirrors the q gate

* wire load
Cw_tap_b tap_b vss {wire*cscale}
Cw_tail tail vss {wire*cscale}
Cw_sense_set sense_set vss {wire*cscale}
Cw_sense_reset sense_reset vss {wire*cscale}
Cw_latch_set latch_set vss {wire*cscale}
Cw_latch_reset latch_reset vss {wire*cscale}
Cw_set_high set_high vss {wire*cscale}
Cw_reset_high reset_high vss {wire*cscale}
Cw_q_top q_top vss {wire*cscale}
Cw_qb_top qb_top vss {wire*cscale}
Cw_qb qb vss {wire*cscale}
.ends arbiter_sampler
