.subckt pfd ck_ref ck_fb start ready up upb dn dnb vdd vss

* start flop
Nn_start_inverter startb start vss vss nmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, slow level
Np_start_inverter startb start vdd vdd pmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, slow level
Np_start_data start_x_pull start vdd vdd pmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, data is a slow level
Np_start_x_clock start_x ck_ref start_x_pull vdd pmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, light clock load
Nn_start_data start_x start vss vss nmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, data is a slow level
Np_start_block start_y_pull startb vdd vdd pmos_slvt nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(3), 1)} $ two in series, precharge within half a cycle
Np_start_precharge start_y ck_ref start_y_pull vdd pmos_slvt nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(3), 1)} $ two in series, precharge within half a cycle
Nn_start_evaluate_x start_y start_x start_y_eval vss nmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, discharges only while data is low
Nn_start_evaluate_clock start_y_eval ck_ref vss vss nmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, light clock load
Nn_start_reset start_y startb vss vss nmos_slvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ holds ready low while start is low
Np_start_qb start_qb start_y vdd vdd pmos_slvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(6), 1)} $ fast output fall on reset
Nn_start_qb_clock start_qb ck_ref start_qb_eval vss nmos_slvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(6), 1)} $ stacked, fast clock to output
Nn_start_qb_y start_qb_eval start_y vss vss nmos_slvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(6), 1)} $ stacked, fast clock to output
Nn_ready ready start_qb vss vss nmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, level output
Np_ready ready start_qb vdd vdd pmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, level output
Nn_ready_inverter readyb ready vss vss nmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, slow level
Np_ready_inverter readyb ready vdd vdd pmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, slow level

* dummy start flop
* it loads ck_fb exactly as the start flop loads ck_ref, so the two clock buffers
* keep equal delay; without it up would be about 1.7 ps narrower at zero skew
Np_dummy_data dummy_x_pull start vdd vdd pmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, data is a slow level
Np_dummy_x_clock dummy_x ck_fb dummy_x_pull vdd pmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, light clock load
Nn_dummy_data dummy_x start vss vss nmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, data is a slow level
Np_dummy_block dummy_y_pull startb vdd vdd pmos_slvt nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(3), 1)} $ two in series, precharge within half a cycle
Np_dummy_precharge dummy_y ck_fb dummy_y_pull vdd pmos_slvt nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(3), 1)} $ two in series, precharge within half a cycle
Nn_dummy_evaluate_x dummy_y dummy_x dummy_y_eval vss nmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, discharges only while data is low
Nn_dummy_evaluate_clock dummy_y_eval ck_fb vss vss nmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, light clock load
Nn_dummy_reset dummy_y startb vss vss nmos_slvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ copy of start flop
Np_dummy_qb dummy_qb dummy_y vdd vdd pmos_slvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(6), 1)} $ fast output fall on reset
Nn_dummy_qb_clock dummy_qb ck_fb dummy_qb_eval vss nmos_slvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(6), 1)} $ stacked, fast clock to output
Nn_dummy_qb_y dummy_qb_eval dummy_y vss vss nmos_slvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(6), 1)} $ stacked, fast clock to output

* up flop
Np_up_data up_x_pull ready vdd vdd pmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, data is a slow level
Np_up_x_clock up_x ck_ref up_x_pull vdd pmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, light clock load
Nn_up_data up_x ready vss vss nmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, data is a slow level
Np_up_block_reset up_y_block reset vdd vdd pmos_slvt nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(3), 1)} $ three in series, precharge within half a cycle
Np_up_block_ready up_y_pull readyb up_y_block vdd pmos_slvt nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(3), 1)} $ three in series, precharge within half a cycle
Np_up_precharge up_y ck_ref up_y_pull vdd pmos_slvt nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(3), 1)} $ three in series, precharge within half a cycle
Nn_up_evaluate_x up_y up_x up_y_eval vss nmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, discharges only while data is low
Nn_up_evaluate_clock up_y_eval ck_ref vss vss nmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, light clock load
Nn_up_reset up_y reset vss vss nmos_slvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ fast pull-down sets overlap
Nn_up_ready up_y readyb vss vss nmos_slvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ holds output low until ready
Np_up_qb up_qb up_y vdd vdd pmos_slvt nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(12), 1)} $ fast output fall on reset
Nn_up_qb_clock up_qb ck_ref up_qb_eval vss nmos_slvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(6), 1)} $ stacked, fast clock to output
Nn_up_qb_y up_qb_eval up_y vss vss nmos_slvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(6), 1)} $ stacked, fast clock to output
Np_up_qb_reset up_qb reset_2 vdd vdd pmos_slvt nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(24), 1)} $ pulls the output off from the second inverter, ahead of the y node; sets overlap

* up switch drive
* each switch pair is driven make before break, so a bank's summing node never floats. up and dnb move the dump
* switches with equal sharp edges, and upb and dn turn the steering switches on before them and off after them.
* with both switches of a pair off at the crossing, the summing node's drain diffusion gave a net up charge of
* 0.65 fC (6 ps) at zero skew at tt.
Nn_up_pass up_qb_delayed vdd up_qb vss nmos_slvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ always on, delay matches the split inverter
Np_up_pass up_qb_delayed vss up_qb vdd pmos_slvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ always on, delay matches the split inverter
Nn_up_split up_split up_qb vss vss nmos_slvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ twice the pass gate, so all four pump drivers start together
Np_up_split up_split up_qb vdd vdd pmos_slvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ twice the pass gate, so all four pump drivers start together
Nn_up up up_qb_delayed vss vss nmos_slvt nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(20), 1)} $ closes the dump switch, sharp so its timing does not follow vctrl
Np_up up up_qb_delayed vdd vdd pmos_slvt nfin=17 asej={17*fin_area} adej={17*fin_area} psej={17*fin_perimeter} pdej={17*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(17), 1)} $ opens the dump switch, sharp so its timing does not follow vctrl
Nn_up_complement upb up_split vss vss nmos_slvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ fast fall, the steering switch is on before the dump switch opens
Np_up_complement upb up_split vdd vdd pmos_slvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(6), 1)} $ slow rise, the steering switch stays on until the dump switch has closed

* dn flop
Np_dn_data dn_x_pull ready vdd vdd pmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, data is a slow level
Np_dn_x_clock dn_x ck_fb dn_x_pull vdd pmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, light clock load
Nn_dn_data dn_x ready vss vss nmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, data is a slow level
Np_dn_block_reset dn_y_block reset vdd vdd pmos_slvt nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(3), 1)} $ three in series, precharge within half a cycle
Np_dn_block_ready dn_y_pull readyb dn_y_block vdd pmos_slvt nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(3), 1)} $ three in series, precharge within half a cycle
Np_dn_precharge dn_y ck_fb dn_y_pull vdd pmos_slvt nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(3), 1)} $ three in series, precharge within half a cycle
Nn_dn_evaluate_x dn_y dn_x dn_y_eval vss nmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, discharges only while data is low
Nn_dn_evaluate_clock dn_y_eval ck_fb vss vss nmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, light clock load
Nn_dn_reset dn_y reset vss vss nmos_slvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ fast pull-down sets overlap
Nn_dn_ready dn_y readyb vss vss nmos_slvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ holds output low until ready
Np_dn_qb dn_qb dn_y vdd vdd pmos_slvt nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(12), 1)} $ fast output fall on reset
Nn_dn_qb_clock dn_qb ck_fb dn_qb_eval vss nmos_slvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(6), 1)} $ stacked, fast clock to output
Nn_dn_qb_y dn_qb_eval dn_y vss vss nmos_slvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(6), 1)} $ stacked, fast clock to output
Np_dn_qb_reset dn_qb reset_2 vdd vdd pmos_slvt nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(24), 1)} $ pulls the output off from the second inverter, ahead of the y node; sets overlap

* dn switch drive
Nn_dn_pass dn_qb_delayed vdd dn_qb vss nmos_slvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ always on, delay matches the split inverter
Np_dn_pass dn_qb_delayed vss dn_qb vdd pmos_slvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ always on, delay matches the split inverter
Nn_dn_split dn_split dn_qb vss vss nmos_slvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ twice the pass gate, so all four pump drivers start together
Np_dn_split dn_split dn_qb vdd vdd pmos_slvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ twice the pass gate, so all four pump drivers start together
Nn_dn dn dn_qb_delayed vss vss nmos_slvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(6), 1)} $ slow fall, the steering switch stays on until the dump switch has closed
Np_dn dn dn_qb_delayed vdd vdd pmos_slvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ fast rise, the steering switch is on before the dump switch opens
Nn_dn_complement dnb dn_split vss vss nmos_slvt nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(20), 1)} $ opens the dump switch, same as the up driver
Np_dn_complement dnb dn_split vdd vdd pmos_slvt nfin=17 asej={17*fin_area} adej={17*fin_area} psej={17*fin_perimeter} pdej={17*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(17), 1)} $ closes the dump switch, same as the up driver

* reset path
Nn_nand_up reset_0 up reset_nand vss nmos_slvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ stacked pair, its fall sets overlap
Nn_nand_dn reset_nand dn vss vss nmos_slvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ stacked pair, its fall sets overlap
Np_nand_up reset_0 up vdd vdd pmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, light load on up
Np_nand_dn reset_0 dn vdd vdd pmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ minimum, light load on dn
Nn_delay_1 reset_1 reset_0 vss vss nmos_slvt nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(3), 1)} $ minimum
Np_delay_1 reset_1 reset_0 vdd vdd pmos_slvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(6), 1)} $ its rise sets overlap
Nn_delay_2 reset_2 reset_1 vss vss nmos_slvt nfin=14 asej={14*fin_area} adej={14*fin_area} psej={14*fin_perimeter} pdej={14*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(14), 1)} $ its fall into the two output pull-ups sets overlap
Np_delay_2 reset_2 reset_1 vdd vdd pmos_slvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(6), 1)} $ minimum
Nn_delay_3 reset reset_2 vss vss nmos_slvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(6), 1)} $ drives four reset gates
Np_delay_3 reset reset_2 vdd vdd pmos_slvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(6), 1)} $ drives four reset gates

* wire load
Cw_startb startb vss {wire*cscale}
Cw_start_y_pull start_y_pull vss {wire*cscale}
Cw_start_x_pull start_x_pull vss {wire*cscale}
Cw_start_x start_x vss {wire*cscale}
Cw_start_y start_y vss {wire*cscale}
Cw_start_y_eval start_y_eval vss {wire*cscale}
Cw_start_qb start_qb vss {wire*cscale}
Cw_start_qb_eval start_qb_eval vss {wire*cscale}
Cw_readyb readyb vss {wire*cscale}
Cw_dummy_y_pull dummy_y_pull vss {wire*cscale}
Cw_dummy_x_pull dummy_x_pull vss {wire*cscale}
Cw_dummy_x dummy_x vss {wire*cscale}
Cw_dummy_y dummy_y vss {wire*cscale}
Cw_dummy_y_eval dummy_y_eval vss {wire*cscale}
Cw_dummy_qb dummy_qb vss {wire*cscale}
Cw_dummy_qb_eval dummy_qb_eval vss {wire*cscale}
Cw_up_y_block up_y_block vss {wire*cscale}
Cw_up_y_pull up_y_pull vss {wire*cscale}
Cw_up_x_pull up_x_pull vss {wire*cscale}
Cw_up_x up_x vss {wire*cscale}
Cw_up_y up_y vss {wire*cscale}
Cw_up_y_eval up_y_eval vss {wire*cscale}
Cw_up_qb up_qb vss {wire*cscale}
Cw_up_qb_eval up_qb_eval vss {wire*cscale}
Cw_up_qb_delayed up_qb_delayed vss {wire*cscale}
Cw_up_split up_split vss {wire*cscale}
Cw_dn_y_block dn_y_block vss {wire*cscale}
Cw_dn_y_pull dn_y_pull vss {wire*cscale}
Cw_dn_x_pull dn_x_pull vss {wire*cscale}
Cw_dn_x dn_x vss {wire*cscale}
Cw_dn_y dn_y vss {wire*cscale}
Cw_dn_y_eval dn_y_eval vss {wire*cscale}
Cw_dn_qb dn_qb vss {wire*cscale}
Cw_dn_qb_eval dn_qb_eval vss {wire*cscale}
Cw_dn_qb_delayed dn_qb_delayed vss {wire*cscale}
Cw_dn_split dn_split vss {wire*cscale}
Cw_reset_0 reset_0 vss {wire*cscale}
Cw_reset_nand reset_nand vss {wire*cscale}
Cw_reset_1 reset_1 vss {wire*cscale}
Cw_reset_2 reset_2 vss {wire*cscale}
Cw_reset reset vss {wire*cscale}
.ends pfd
