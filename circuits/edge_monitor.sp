.subckt edge_monitor clk clear missing vdd vss

* clock phases
Nn_clkb clkb clk vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ drives one reset gate, one fin keeps the load on dclk small
Np_clkb clkb clk vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the nmos

* ramps
* each edge resets one ramp for the half period that follows, so a reference stopped high or low trips.
* the charging current is set by the resistor alone, so the trip time spreads with rscale and cscale only
Rlow vdd ramp_low {260k*rscale} $ 6.5 ns with the capacitor, so the ramp reaches mid rail in about 4.5 ns
Clow ramp_low vss {25f*cscale} $ large beside the 1 ff of gates and wire on the ramp
Nn_reset_low ramp_low clk vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ empties 25 ff in well under the shortest half period
Rhigh vdd ramp_high {260k*rscale} $ as the low ramp
Chigh ramp_high vss {25f*cscale} $ as the low ramp
Nn_reset_high ramp_high clkb vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the low ramp

* trip when either ramp passes the inverter threshold
Nn_sense_low sense_low ramp_low vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one fin, threshold near mid rail
Np_sense_low sense_low ramp_low vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one fin, threshold near mid rail
Nn_sense_high sense_high ramp_high vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the low sense
Np_sense_high sense_high ramp_high vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the low sense
Np_trip_low trip sense_low vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ nand, light load
Np_trip_high trip sense_high vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ nand, light load
Nn_trip_low trip sense_low trip_stack vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ stacked, two fins
Nn_trip_high trip_stack sense_high vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ stacked, two fins

* clear acts only while trip is low, so the latch is set-dominant
Nn_clear_b clear_b clear vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ light load on the controller output
Np_clear_b clear_b clear vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ light load on the controller output
Np_release_clear release_stack clear_b vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ nor, stacked pull-up, two fins
Np_release_trip release trip release_stack vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ nor, stacked pull-up, two fins
Nn_release_clear release clear_b vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ nor, one fin
Nn_release_trip release trip vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ nor, one fin

* latch
Np_held_trip held_stack trip vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ nor, stacked pull-up, two fins
Np_held_missing held missing held_stack vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ nor, stacked pull-up, two fins
Nn_held_trip held trip vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ nor, one fin
Nn_held_missing held missing vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ nor, one fin
Np_missing_held missing_stack held vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ nor, stacked pull-up, drives the controller pin and lock gate
Np_missing_release missing release missing_stack vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ nor, stacked pull-up, drives the controller pin and lock gate
Nn_missing_held missing held vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ nor, two fins for the same load
Nn_missing_release missing release vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ nor, two fins for the same load

* wire load
Cw_clkb clkb vss {wire*cscale}
Cw_ramp_low ramp_low vss {wire*cscale}
Cw_ramp_high ramp_high vss {wire*cscale}
Cw_sense_low sense_low vss {wire*cscale}
Cw_sense_high sense_high vss {wire*cscale}
Cw_trip trip vss {wire*cscale}
Cw_trip_stack trip_stack vss {wire*cscale}
Cw_clear_b clear_b vss {wire*cscale}
Cw_release release vss {wire*cscale}
Cw_release_stack release_stack vss {wire*cscale}
Cw_held held vss {wire*cscale}
Cw_held_stack held_stack vss {wire*cscale}
Cw_missing_stack missing_stack vss {wire*cscale}
.ends edge_monitor
