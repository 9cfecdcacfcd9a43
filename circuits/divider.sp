.subckt divider clk clk4 word1 word2 word3 word4 word5 word6 word7 word8 late word1_r word2_r word3_r word4_r word5_r word6_r word7_r word8_r late_r vdd vss

* clock inverted
* the divider runs on the falling edge of clk, so the retiming flops capture about half a reference period away
* from the samplers, whose outputs change at the rising edge plus a cell and a half
Nn_clk_in clk_b clk vss vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ drives eight clock fins of the first stage
Np_clk_in clk_b clk vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ drives eight clock fins of the first stage

* clk divided by two
* there is no reset because every node is driven once per clk cycle, so the divider settles from any power-up state within a few clk cycles
Np_half_data half_stack clk2_bar vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ stacked pull-up, two fins for 2.4 ghz at ss
Np_half_gate half_first clk_b half_stack vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ stacked pull-up, two fins for 2.4 ghz at ss
Nn_half_data half_first clk2_bar vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ matches the stacked pull-up
Np_half_precharge half_second clk_b vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ precharge within half a clk period
Nn_half_first half_second half_first half_sink2 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ stacked evaluate, two fins
Nn_half_evaluate half_sink2 clk_b vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ stacked evaluate, two fins
Np_half_second clk2_bar half_second vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ drives feedback and the clock inverter
Nn_half_second clk2_bar half_second half_sink3 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ stacked pull-down, two fins
Nn_half_hold half_sink3 clk_b vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ stacked pull-down, two fins
Nn_half_out clk2 clk2_bar vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ drives eight clock fins of the second stage
Np_half_out clk2 clk2_bar vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ drives eight clock fins of the second stage

* clk2 divided by two
Np_quarter_data quarter_stack clk4_bar vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the first stage
Np_quarter_gate quarter_first clk2 quarter_stack vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the first stage
Nn_quarter_data quarter_first clk4_bar vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the first stage
Np_quarter_precharge quarter_second clk2 vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the first stage
Nn_quarter_first quarter_second quarter_first quarter_sink2 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the first stage
Nn_quarter_evaluate quarter_sink2 clk2 vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the first stage
Np_quarter_second clk4_bar quarter_second vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the first stage
Nn_quarter_second clk4_bar quarter_second quarter_sink3 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the first stage
Nn_quarter_hold quarter_sink3 clk2 vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the first stage

* clk4 port and sampling clock
Nn_clk4 clk4 clk4_bar vss vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ drives the controller clock and the sampling inverter
Np_clk4 clk4 clk4_bar vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ drives the controller clock and the sampling inverter
Nn_sample sample clk4 vss vss nmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(6), 1)} $ drives 63 clock fins of nine flops
Np_sample sample clk4 vdd vdd pmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(6), 1)} $ drives 63 clock fins of nine flops

* retiming on the falling edge of clk4
xword1 word1 sample word1_r vdd vss retime_flop
xword2 word2 sample word2_r vdd vss retime_flop
xword3 word3 sample word3_r vdd vss retime_flop
xword4 word4 sample word4_r vdd vss retime_flop
xword5 word5 sample word5_r vdd vss retime_flop
xword6 word6 sample word6_r vdd vss retime_flop
xword7 word7 sample word7_r vdd vss retime_flop
xword8 word8 sample word8_r vdd vss retime_flop
xlate late sample late_r vdd vss retime_flop

* wire load
Cw_clk_b clk_b vss {wire*cscale}
Cw_half_stack half_stack vss {wire*cscale}
Cw_half_first half_first vss {wire*cscale}
Cw_half_second half_second vss {wire*cscale}
Cw_clk2_bar clk2_bar vss {wire*cscale}
Cw_half_sink2 half_sink2 vss {wire*cscale}
Cw_half_sink3 half_sink3 vss {wire*cscale}
Cw_clk2 clk2 vss {wire*cscale}
Cw_quarter_stack quarter_stack vss {wire*cscale}
Cw_quarter_first quarter_first vss {wire*cscale}
Cw_quarter_second quarter_second vss {wire*cscale}
Cw_clk4_bar clk4_bar vss {wire*cscale}
Cw_quarter_sink2 quarter_sink2 vss {wire*cscale}
Cw_quarter_sink3 quarter_sink3 vss {wire*cscale}
Cw_sample sample vss {wire*cscale}
.ends divider
