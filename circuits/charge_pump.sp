.subckt charge_pump up upb dn dnb icode0 icode1 icode2 ready vctrl vtop pump_p pump_n vdd vss

* code inverters for the pmos enables
Np_icode0 icode0b icode0 vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ static level, minimum
Nn_icode0 icode0b icode0 vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ static level, minimum
Np_icode1 icode1b icode1 vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ static level, minimum
Nn_icode1 icode1b icode1 vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ static level, minimum
Np_icode2 icode2b icode2 vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ static level, minimum
Nn_icode2 icode2b icode2 vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ static level, minimum

* up units
Np_up_unit_fixed_1 up_source_fixed pump_p vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit, matches the bias diode
Np_up_unit_fixed_2 up_source_fixed pump_p vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit, matches the bias diode
Np_up_unit_fixed_3 up_source_fixed pump_p vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit, matches the bias diode
Np_up_unit_fixed_4 up_source_fixed pump_p vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit, matches the bias diode
Np_up_unit_bit0_1 up_source_bit0 pump_p vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit, matches the bias diode
Np_up_unit_bit1_1 up_source_bit1 pump_p vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit, matches the bias diode
Np_up_unit_bit1_2 up_source_bit1 pump_p vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit, matches the bias diode
Np_up_unit_bit2_1 up_source_bit2 pump_p vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit, matches the bias diode
Np_up_unit_bit2_2 up_source_bit2 pump_p vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit, matches the bias diode
Np_up_unit_bit2_3 up_source_bit2 pump_p vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit, matches the bias diode
Np_up_unit_bit2_4 up_source_bit2 pump_p vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit, matches the bias diode

* up cascodes and enables
Np_up_cascode_fixed up_cascode_fixed cascode_gate up_source_fixed vdd pmos_slvt nfin=32 delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ 8 fins a unit, takes little headroom
Np_up_enable_fixed up_steer_fixed vss up_cascode_fixed vdd pmos_slvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ always on, drops as the switched groups do
Np_up_cascode_bit0 up_cascode_bit0 cascode_gate up_source_bit0 vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ 8 fins a unit, takes little headroom
Np_up_enable_bit0 up_steer_bit0 icode0b up_cascode_bit0 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one fin a unit, small drop
Np_up_cascode_bit1 up_cascode_bit1 cascode_gate up_source_bit1 vdd pmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ 8 fins a unit, takes little headroom
Np_up_enable_bit1 up_steer_bit1 icode1b up_cascode_bit1 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ one fin a unit, small drop
Np_up_cascode_bit2 up_cascode_bit2 cascode_gate up_source_bit2 vdd pmos_slvt nfin=32 delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ 8 fins a unit, takes little headroom
Np_up_enable_bit2 up_steer_bit2 icode2b up_cascode_bit2 vdd pmos_slvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ one fin a unit, small drop

* down units
Nn_down_unit_fixed_1 down_source_fixed pump_n vss vss nmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit, matches the bias diode
Nn_down_unit_fixed_2 down_source_fixed pump_n vss vss nmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit, matches the bias diode
Nn_down_unit_fixed_3 down_source_fixed pump_n vss vss nmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit, matches the bias diode
Nn_down_unit_fixed_4 down_source_fixed pump_n vss vss nmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit, matches the bias diode
Nn_down_unit_bit0_1 down_source_bit0 pump_n vss vss nmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit, matches the bias diode
Nn_down_unit_bit1_1 down_source_bit1 pump_n vss vss nmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit, matches the bias diode
Nn_down_unit_bit1_2 down_source_bit1 pump_n vss vss nmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit, matches the bias diode
Nn_down_unit_bit2_1 down_source_bit2 pump_n vss vss nmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit, matches the bias diode
Nn_down_unit_bit2_2 down_source_bit2 pump_n vss vss nmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit, matches the bias diode
Nn_down_unit_bit2_3 down_source_bit2 pump_n vss vss nmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit, matches the bias diode
Nn_down_unit_bit2_4 down_source_bit2 pump_n vss vss nmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit, matches the bias diode

* down cascodes and enables
Nn_down_cascode_fixed down_cascode_fixed cascode_gate down_source_fixed vss nmos_slvt nfin=32 delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ 8 fins a unit, takes little headroom
Nn_down_enable_fixed down_steer_fixed vdd down_cascode_fixed vss nmos_slvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ always on, drops as the switched groups do
Nn_down_cascode_bit0 down_cascode_bit0 cascode_gate down_source_bit0 vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ 8 fins a unit, takes little headroom
Nn_down_enable_bit0 down_steer_bit0 icode0 down_cascode_bit0 vss nmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one fin a unit, small drop
Nn_down_cascode_bit1 down_cascode_bit1 cascode_gate down_source_bit1 vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ 8 fins a unit, takes little headroom
Nn_down_enable_bit1 down_steer_bit1 icode1 down_cascode_bit1 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ one fin a unit, small drop
Nn_down_cascode_bit2 down_cascode_bit2 cascode_gate down_source_bit2 vss nmos_slvt nfin=32 delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ 8 fins a unit, takes little headroom
Nn_down_enable_bit2 down_steer_bit2 icode2 down_cascode_bit2 vss nmos_slvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ one fin a unit, small drop

* steering, one pair a group so every code keeps the replica density
Np_steer_up_fixed vctrl upb up_steer_fixed vdd pmos_slvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ one fin a unit, as the replica
Np_dump_up_fixed dump up up_steer_fixed vdd pmos_slvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ same as its partner
Np_steer_up_bit0 vctrl upb up_steer_bit0 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one fin a unit, as the replica
Np_dump_up_bit0 dump up up_steer_bit0 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ same as its partner
Np_steer_up_bit1 vctrl upb up_steer_bit1 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ one fin a unit, as the replica
Np_dump_up_bit1 dump up up_steer_bit1 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ same as its partner
Np_steer_up_bit2 vctrl upb up_steer_bit2 vdd pmos_slvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ one fin a unit, as the replica
Np_dump_up_bit2 dump up up_steer_bit2 vdd pmos_slvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ same as its partner
Nn_steer_down_fixed vctrl dn down_steer_fixed vss nmos_slvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ one fin a unit, as the replica
Nn_dump_down_fixed dump dnb down_steer_fixed vss nmos_slvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ same as its partner
Nn_steer_down_bit0 vctrl dn down_steer_bit0 vss nmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one fin a unit, as the replica
Nn_dump_down_bit0 dump dnb down_steer_bit0 vss nmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ same as its partner
Nn_steer_down_bit1 vctrl dn down_steer_bit1 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ one fin a unit, as the replica
Nn_dump_down_bit1 dump dnb down_steer_bit1 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ same as its partner
Nn_steer_down_bit2 vctrl dn down_steer_bit2 vss nmos_slvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ one fin a unit, as the replica
Nn_dump_down_bit2 dump dnb down_steer_bit2 vss nmos_slvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ same as its partner

* replica branch, one unit each way
Np_replica_unit replica_up pump_p vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit
Np_replica_cascode replica_up_cascode cascode_gate replica_up vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ as a unit cascode
Np_replica_enable replica_up_steer vss replica_up_cascode vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as a unit enable
Np_replica_steer replica vss replica_up_steer vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as a unit steering switch
Nn_replica_steer replica vdd replica_down_steer vss nmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as a unit steering switch
Nn_replica_enable replica_down_steer vdd replica_down_cascode vss nmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as a unit enable
Nn_replica_cascode replica_down_cascode cascode_gate replica_down vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ as a unit cascode
Nn_replica_unit replica_down pump_n vss vss nmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit

* matching amplifier, sets the cascode gate so the replica sits at vctrl
* one gate serves both sides: it throttles the up side low in the window and the down side high in it
* both pairs, so it holds at either end of the window
Nn_match_nmos_tail match_nmos_tail pump_n vss vss nmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit of tail current
Nn_match_replica match_up replica match_nmos_tail vss nmos_slvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ nmos pair, upper half of the window
Nn_match_vctrl match_pmos_load vctrl match_nmos_tail vss nmos_slvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ nmos pair, upper half of the window
Np_match_pmos_tail match_pmos_tail pump_p vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one unit of tail current
Np_match_replica match_down replica match_pmos_tail vdd pmos_slvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ pmos pair, lower half of the window
Np_match_vctrl match_nmos_load vctrl match_pmos_tail vdd pmos_slvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ pmos pair, lower half of the window
Np_match_pmos_load match_pmos_load match_pmos_load vdd vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ diode load
Nn_match_nmos_load match_nmos_load match_nmos_load vss vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ diode load
Nn_match_fold_up match_up match_nmos_load vss vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ folds the pmos pair's vctrl side into the pull-up
Np_match_fold_down match_down match_pmos_load vdd vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ folds the nmos pair's vctrl side into the pull-down
Np_match_up match_up match_up vdd vdd pmos_slvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ diode, carries both pairs
Nn_match_down match_down match_down vss vss nmos_slvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ diode, carries both pairs
Np_match_source1 match_source_mid match_up vdd vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ pulls the cascode gate up, twice the fins of a one-device mirror
Np_match_source2 cascode_gate match_up match_source_mid vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ stacked for output resistance
Nn_match_sink1 match_sink_mid match_down vss vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ pulls the cascode gate down, twice the fins of a one-device mirror
Nn_match_sink2 cascode_gate match_down match_sink_mid vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ stacked for output resistance
Ccascode_gate cascode_gate vss {200f*cscale} $ dominant pole, the replica node gives the second

* dump buffer, two stages for a small offset
Np_buffer_tail buffer_tail pump_p vdd vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ two units of tail current
Np_buffer_dump buffer_mirror dump buffer_tail vdd pmos_slvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ pmos pair follows down to the window bottom
Np_buffer_vctrl buffer_gain vctrl buffer_tail vdd pmos_slvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ pmos pair follows down to the window bottom
Nn_buffer_diode buffer_mirror buffer_mirror vss vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ mirror load
Nn_buffer_mirror buffer_gain buffer_mirror vss vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ mirror load
Nn_buffer_output dump buffer_gain vss vss nmos_slvt nfin=5 delvtrand={mismatch*agauss(0, 0.015/sqrt(5), 1)} $ near the mirror density, trims the offset at the window bottom
Np_buffer_current dump pump_p vdd vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ two units of output current
Cbuffer_miller dump buffer_gain {100f*cscale} $ miller, keeps the output pole beyond unity gain
Cdump dump vss {100f*cscale} $ holds the dump node through a lone pulse

* preset
Np_preset vctrl ready vtop vdd pmos_lvt nfin=16 delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ well below the divider resistance, lvt for low leakage

* wire load
Cw_icode0b icode0b vss {wire*cscale}
Cw_icode1b icode1b vss {wire*cscale}
Cw_icode2b icode2b vss {wire*cscale}
Cw_up_source_fixed up_source_fixed vss {wire*cscale}
Cw_up_source_bit0 up_source_bit0 vss {wire*cscale}
Cw_up_source_bit1 up_source_bit1 vss {wire*cscale}
Cw_up_source_bit2 up_source_bit2 vss {wire*cscale}
Cw_up_cascode_fixed up_cascode_fixed vss {wire*cscale}
Cw_up_steer_fixed up_steer_fixed vss {wire*cscale}
Cw_up_cascode_bit0 up_cascode_bit0 vss {wire*cscale}
Cw_up_steer_bit0 up_steer_bit0 vss {wire*cscale}
Cw_up_cascode_bit1 up_cascode_bit1 vss {wire*cscale}
Cw_up_steer_bit1 up_steer_bit1 vss {wire*cscale}
Cw_up_cascode_bit2 up_cascode_bit2 vss {wire*cscale}
Cw_up_steer_bit2 up_steer_bit2 vss {wire*cscale}
Cw_down_source_fixed down_source_fixed vss {wire*cscale}
Cw_down_source_bit0 down_source_bit0 vss {wire*cscale}
Cw_down_source_bit1 down_source_bit1 vss {wire*cscale}
Cw_down_source_bit2 down_source_bit2 vss {wire*cscale}
Cw_down_cascode_fixed down_cascode_fixed vss {wire*cscale}
Cw_down_steer_fixed down_steer_fixed vss {wire*cscale}
Cw_down_cascode_bit0 down_cascode_bit0 vss {wire*cscale}
Cw_down_steer_bit0 down_steer_bit0 vss {wire*cscale}
Cw_down_cascode_bit1 down_cascode_bit1 vss {wire*cscale}
Cw_down_steer_bit1 down_steer_bit1 vss {wire*cscale}
Cw_down_cascode_bit2 down_cascode_bit2 vss {wire*cscale}
Cw_down_steer_bit2 down_steer_bit2 vss {wire*cscale}
Cw_dump dump vss {wire*cscale}
Cw_replica_up replica_up vss {wire*cscale}
Cw_replica_upcas replica_up_cascode vss {wire*cscale}
Cw_replica_upsum replica_up_steer vss {wire*cscale}
Cw_replica replica vss {wire*cscale}
Cw_replica_downsum replica_down_steer vss {wire*cscale}
Cw_replica_downcas replica_down_cascode vss {wire*cscale}
Cw_replica_down replica_down vss {wire*cscale}
Cw_match_source_mid match_source_mid vss {wire*cscale}
Cw_match_sink_mid match_sink_mid vss {wire*cscale}
Cw_match_nmos_tail match_nmos_tail vss {wire*cscale}
Cw_match_pmos_tail match_pmos_tail vss {wire*cscale}
Cw_match_up match_up vss {wire*cscale}
Cw_match_down match_down vss {wire*cscale}
Cw_match_pmos_load match_pmos_load vss {wire*cscale}
Cw_match_nmos_load match_nmos_load vss {wire*cscale}
Cw_cascode_gate cascode_gate vss {wire*cscale}
Cw_buffer_tail buffer_tail vss {wire*cscale}
Cw_buffer_mirror buffer_mirror vss {wire*cscale}
Cw_buffer_gain buffer_gain vss {wire*cscale}
.ends charge_pump
