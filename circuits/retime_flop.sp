.subckt retime_flop d clk q vdd vss

* input stage, open while clk is low
Np_data stack d vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ stacked pull-up, two fins
Np_gate first clk stack vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ stacked pull-up, two fins
Nn_data first d vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ single device, one fin

* precharged stage, evaluates while clk is high
Np_precharge second clk vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ single device, one fin
Nn_first second first sink2 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ stacked evaluate, two fins
Nn_evaluate sink2 clk vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ stacked evaluate, two fins

* bar floats while clk is low, about 1 ns at 500 mhz, so a much slower clock would need a keeper
Np_second bar second vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ light load, one fin
Nn_second bar second sink3 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ stacked pull-down, two fins
Nn_hold sink3 clk vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ stacked pull-down, two fins

* output
Nn_out q bar vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ drives about 1 ff
Np_out q bar vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ drives about 1 ff

* wire load
Cw_stack stack vss {wire*cscale}
Cw_first first vss {wire*cscale}
Cw_second second vss {wire*cscale}
Cw_bar bar vss {wire*cscale}
Cw_sink2 sink2 vss {wire*cscale}
Cw_sink3 sink3 vss {wire*cscale}
.ends retime_flop
