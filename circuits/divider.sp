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

* each bar node floats while sample is low, about 1 ns at 500 mhz, so a much slower clk4 would need keepers
* word1 retiming
Np_word1_data word1_stack word1 vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ stacked pull-up, two fins
Np_word1_gate word1_first sample word1_stack vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ stacked pull-up, two fins
Nn_word1_data word1_first word1 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ single device, one fin
Np_word1_precharge word1_second sample vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ single device, one fin
Nn_word1_first word1_second word1_first word1_sink2 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ stacked evaluate, two fins
Nn_word1_evaluate word1_sink2 sample vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ stacked evaluate, two fins
Np_word1_second word1_bar word1_second vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ light load, one fin
Nn_word1_second word1_bar word1_second word1_sink3 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ stacked pull-down, two fins
Nn_word1_hold word1_sink3 sample vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ stacked pull-down, two fins
Nn_word1_out word1_r word1_bar vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ drives about 1 ff
Np_word1_out word1_r word1_bar vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ drives about 1 ff

* word2 retiming
Np_word2_data word2_stack word2 vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Np_word2_gate word2_first sample word2_stack vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word2_data word2_first word2 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the word1 flop
Np_word2_precharge word2_second sample vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the word1 flop
Nn_word2_first word2_second word2_first word2_sink2 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word2_evaluate word2_sink2 sample vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Np_word2_second word2_bar word2_second vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the word1 flop
Nn_word2_second word2_bar word2_second word2_sink3 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word2_hold word2_sink3 sample vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word2_out word2_r word2_bar vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Np_word2_out word2_r word2_bar vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop

* word3 retiming
Np_word3_data word3_stack word3 vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Np_word3_gate word3_first sample word3_stack vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word3_data word3_first word3 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the word1 flop
Np_word3_precharge word3_second sample vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the word1 flop
Nn_word3_first word3_second word3_first word3_sink2 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word3_evaluate word3_sink2 sample vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Np_word3_second word3_bar word3_second vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the word1 flop
Nn_word3_second word3_bar word3_second word3_sink3 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word3_hold word3_sink3 sample vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word3_out word3_r word3_bar vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Np_word3_out word3_r word3_bar vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop

* word4 retiming
Np_word4_data word4_stack word4 vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Np_word4_gate word4_first sample word4_stack vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word4_data word4_first word4 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the word1 flop
Np_word4_precharge word4_second sample vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the word1 flop
Nn_word4_first word4_second word4_first word4_sink2 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word4_evaluate word4_sink2 sample vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Np_word4_second word4_bar word4_second vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the word1 flop
Nn_word4_second word4_bar word4_second word4_sink3 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word4_hold word4_sink3 sample vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word4_out word4_r word4_bar vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Np_word4_out word4_r word4_bar vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop

* word5 retiming
Np_word5_data word5_stack word5 vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Np_word5_gate word5_first sample word5_stack vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word5_data word5_first word5 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the word1 flop
Np_word5_precharge word5_second sample vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the word1 flop
Nn_word5_first word5_second word5_first word5_sink2 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word5_evaluate word5_sink2 sample vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Np_word5_second word5_bar word5_second vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the word1 flop
Nn_word5_second word5_bar word5_second word5_sink3 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word5_hold word5_sink3 sample vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word5_out word5_r word5_bar vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Np_word5_out word5_r word5_bar vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop

* word6 retiming
Np_word6_data word6_stack word6 vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Np_word6_gate word6_first sample word6_stack vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word6_data word6_first word6 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the word1 flop
Np_word6_precharge word6_second sample vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the word1 flop
Nn_word6_first word6_second word6_first word6_sink2 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word6_evaluate word6_sink2 sample vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Np_word6_second word6_bar word6_second vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the word1 flop
Nn_word6_second word6_bar word6_second word6_sink3 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word6_hold word6_sink3 sample vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word6_out word6_r word6_bar vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Np_word6_out word6_r word6_bar vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop

* word7 retiming
Np_word7_data word7_stack word7 vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Np_word7_gate word7_first sample word7_stack vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word7_data word7_first word7 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the word1 flop
Np_word7_precharge word7_second sample vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the word1 flop
Nn_word7_first word7_second word7_first word7_sink2 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word7_evaluate word7_sink2 sample vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Np_word7_second word7_bar word7_second vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the word1 flop
Nn_word7_second word7_bar word7_second word7_sink3 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word7_hold word7_sink3 sample vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word7_out word7_r word7_bar vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Np_word7_out word7_r word7_bar vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop

* word8 retiming
Np_word8_data word8_stack word8 vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Np_word8_gate word8_first sample word8_stack vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word8_data word8_first word8 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the word1 flop
Np_word8_precharge word8_second sample vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the word1 flop
Nn_word8_first word8_second word8_first word8_sink2 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word8_evaluate word8_sink2 sample vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Np_word8_second word8_bar word8_second vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the word1 flop
Nn_word8_second word8_bar word8_second word8_sink3 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word8_hold word8_sink3 sample vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_word8_out word8_r word8_bar vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Np_word8_out word8_r word8_bar vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop

* late retiming
Np_late_data late_stack late vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Np_late_gate late_first sample late_stack vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_late_data late_first late vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the word1 flop
Np_late_precharge late_second sample vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the word1 flop
Nn_late_first late_second late_first late_sink2 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_late_evaluate late_sink2 sample vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Np_late_second late_bar late_second vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the word1 flop
Nn_late_second late_bar late_second late_sink3 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_late_hold late_sink3 sample vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Nn_late_out late_r late_bar vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop
Np_late_out late_r late_bar vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the word1 flop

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
Cw_word1_stack word1_stack vss {wire*cscale}
Cw_word1_first word1_first vss {wire*cscale}
Cw_word1_second word1_second vss {wire*cscale}
Cw_word1_bar word1_bar vss {wire*cscale}
Cw_word1_sink2 word1_sink2 vss {wire*cscale}
Cw_word1_sink3 word1_sink3 vss {wire*cscale}
Cw_word2_stack word2_stack vss {wire*cscale}
Cw_word2_first word2_first vss {wire*cscale}
Cw_word2_second word2_second vss {wire*cscale}
Cw_word2_bar word2_bar vss {wire*cscale}
Cw_word2_sink2 word2_sink2 vss {wire*cscale}
Cw_word2_sink3 word2_sink3 vss {wire*cscale}
Cw_word3_stack word3_stack vss {wire*cscale}
Cw_word3_first word3_first vss {wire*cscale}
Cw_word3_second word3_second vss {wire*cscale}
Cw_word3_bar word3_bar vss {wire*cscale}
Cw_word3_sink2 word3_sink2 vss {wire*cscale}
Cw_word3_sink3 word3_sink3 vss {wire*cscale}
Cw_word4_stack word4_stack vss {wire*cscale}
Cw_word4_first word4_first vss {wire*cscale}
Cw_word4_second word4_second vss {wire*cscale}
Cw_word4_bar word4_bar vss {wire*cscale}
Cw_word4_sink2 word4_sink2 vss {wire*cscale}
Cw_word4_sink3 word4_sink3 vss {wire*cscale}
Cw_word5_stack word5_stack vss {wire*cscale}
Cw_word5_first word5_first vss {wire*cscale}
Cw_word5_second word5_second vss {wire*cscale}
Cw_word5_bar word5_bar vss {wire*cscale}
Cw_word5_sink2 word5_sink2 vss {wire*cscale}
Cw_word5_sink3 word5_sink3 vss {wire*cscale}
Cw_word6_stack word6_stack vss {wire*cscale}
Cw_word6_first word6_first vss {wire*cscale}
Cw_word6_second word6_second vss {wire*cscale}
Cw_word6_bar word6_bar vss {wire*cscale}
Cw_word6_sink2 word6_sink2 vss {wire*cscale}
Cw_word6_sink3 word6_sink3 vss {wire*cscale}
Cw_word7_stack word7_stack vss {wire*cscale}
Cw_word7_first word7_first vss {wire*cscale}
Cw_word7_second word7_second vss {wire*cscale}
Cw_word7_bar word7_bar vss {wire*cscale}
Cw_word7_sink2 word7_sink2 vss {wire*cscale}
Cw_word7_sink3 word7_sink3 vss {wire*cscale}
Cw_word8_stack word8_stack vss {wire*cscale}
Cw_word8_first word8_first vss {wire*cscale}
Cw_word8_second word8_second vss {wire*cscale}
Cw_word8_bar word8_bar vss {wire*cscale}
Cw_word8_sink2 word8_sink2 vss {wire*cscale}
Cw_word8_sink3 word8_sink3 vss {wire*cscale}
Cw_late_stack late_stack vss {wire*cscale}
Cw_late_first late_first vss {wire*cscale}
Cw_late_second late_second vss {wire*cscale}
Cw_late_bar late_bar vss {wire*cscale}
Cw_late_sink2 late_sink2 vss {wire*cscale}
Cw_late_sink3 late_sink3 vss {wire*cscale}
.ends divider
