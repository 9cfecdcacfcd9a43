.subckt charge_pump up upb dn dnb icode0 icode1 icode2 icode3 ready vctrl vtop pump_p pump_n vdd vss

* code inverters
Np_icode0 icode0b icode0 vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ static level, minimum
Nn_icode0 icode0b icode0 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ static level, minimum
Np_icode1 icode1b icode1 vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ static level, minimum
Nn_icode1 icode1b icode1 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ static level, minimum
Np_icode2 icode2b icode2 vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ static level, minimum
Nn_icode2 icode2b icode2 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ static level, minimum
Np_icode3 icode3b icode3 vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ static level, minimum
Nn_icode3 icode3b icode3 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ static level, minimum

* down reference, a degenerated diode fed from the bias share on pump_p
Np_feed down_gate pump_p vdd vdd pmos_slvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ twice the bias diode, two units into the diode below
Nn_down_diode down_gate down_gate down_diode_source vss nmos_rvt nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(48), 1)} $ two units, same density and degeneration as the units
Rdown_diode down_diode_source vss {8k*rscale} $ two units
Cdown_gate down_gate vss {100f*cscale} $ quiet gate under switching

* up gate, a degenerated diode whose current the matching amplifier sets
Rup_diode vdd up_diode_source {2k*rscale} $ four units
Np_up_diode up_gate up_gate up_diode_source vdd pmos_rvt nfin=384 asej={384*fin_area} adej={384*fin_area} psej={384*fin_perimeter} pdej={384*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(384), 1)} $ four units, same density and degeneration as the units
Nn_convert up_gate match_out convert_source vss nmos_rvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ gate near the amplifier output level
Rconvert convert_source vss {2.2k*rscale} $ sets the matching loop gain, and with it the dump offset that balances the low end of the window

* up units, 96 fins and 8 kohm a unit, enabled at the drain
Rup_fixed vdd up_source_fixed {1.6k*rscale} $ 5 units
Np_up_fixed up_sum up_gate up_source_fixed vdd pmos_rvt nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(480), 1)} $ 5 units
Rup_bit0 vdd up_source_bit0 {8k*rscale} $ 1 unit
Np_up_bit0 up_drain_bit0 up_gate up_source_bit0 vdd pmos_rvt nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(96), 1)} $ 1 unit
Np_up_enable_bit0 up_sum icode0b up_drain_bit0 vdd pmos_slvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ static switch, 15 to 40 mv; small, since its diffusion sits on the summing node
Np_up_park_bit0 up_drain_bit0 icode0 vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ parks an unused group's drain at the rail
Rup_bit1 vdd up_source_bit1 {4k*rscale} $ 2 units
Np_up_bit1 up_drain_bit1 up_gate up_source_bit1 vdd pmos_rvt nfin=192 asej={192*fin_area} adej={192*fin_area} psej={192*fin_perimeter} pdej={192*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(192), 1)} $ 2 units
Np_up_enable_bit1 up_sum icode1b up_drain_bit1 vdd pmos_slvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ static switch, 15 to 40 mv; small, since its diffusion sits on the summing node
Np_up_park_bit1 up_drain_bit1 icode1 vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ parks an unused group's drain at the rail
Rup_bit2 vdd up_source_bit2 {2k*rscale} $ 4 units
Np_up_bit2 up_drain_bit2 up_gate up_source_bit2 vdd pmos_rvt nfin=384 asej={384*fin_area} adej={384*fin_area} psej={384*fin_perimeter} pdej={384*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(384), 1)} $ 4 units
Np_up_enable_bit2 up_sum icode2b up_drain_bit2 vdd pmos_slvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ static switch, 15 to 40 mv; small, since its diffusion sits on the summing node
Np_up_park_bit2 up_drain_bit2 icode2 vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ parks an unused group's drain at the rail
Rup_bit3 vdd up_source_bit3 {1k*rscale} $ 8 units
Np_up_bit3 up_drain_bit3 up_gate up_source_bit3 vdd pmos_rvt nfin=768 asej={768*fin_area} adej={768*fin_area} psej={768*fin_perimeter} pdej={768*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(768), 1)} $ 8 units
Np_up_enable_bit3 up_sum icode3b up_drain_bit3 vdd pmos_slvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ static switch, 15 to 40 mv; small, since its diffusion sits on the summing node
Np_up_park_bit3 up_drain_bit3 icode3 vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ parks an unused group's drain at the rail

* down units, 24 fins and 16 kohm a unit, enabled at the drain
* every enabled unit's drain diffusion sits on down_sum, and charge on that node left vctrl unevenly at each
* switch edge, so the down units are four times denser than the up units, which follow the up diode
Nn_down_fixed down_sum down_gate down_source_fixed vss nmos_rvt nfin=120 asej={120*fin_area} adej={120*fin_area} psej={120*fin_perimeter} pdej={120*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(120), 1)} $ 5 units
Rdown_fixed down_source_fixed vss {3.2k*rscale} $ 5 units
Nn_down_bit0 down_drain_bit0 down_gate down_source_bit0 vss nmos_rvt nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(24), 1)} $ 1 unit
Rdown_bit0 down_source_bit0 vss {16k*rscale} $ 1 unit
Nn_down_enable_bit0 down_sum icode0 down_drain_bit0 vss nmos_slvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ static switch, 15 to 40 mv; small, since its diffusion sits on the summing node
Nn_down_park_bit0 down_drain_bit0 icode0b vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ parks an unused group's drain at the rail
Nn_down_bit1 down_drain_bit1 down_gate down_source_bit1 vss nmos_rvt nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(48), 1)} $ 2 units
Rdown_bit1 down_source_bit1 vss {8k*rscale} $ 2 units
Nn_down_enable_bit1 down_sum icode1 down_drain_bit1 vss nmos_slvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ static switch, 15 to 40 mv; small, since its diffusion sits on the summing node
Nn_down_park_bit1 down_drain_bit1 icode1b vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ parks an unused group's drain at the rail
Nn_down_bit2 down_drain_bit2 down_gate down_source_bit2 vss nmos_rvt nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(96), 1)} $ 4 units
Rdown_bit2 down_source_bit2 vss {4k*rscale} $ 4 units
Nn_down_enable_bit2 down_sum icode2 down_drain_bit2 vss nmos_slvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ static switch, 15 to 40 mv; small, since its diffusion sits on the summing node
Nn_down_park_bit2 down_drain_bit2 icode2b vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ parks an unused group's drain at the rail
Nn_down_bit3 down_drain_bit3 down_gate down_source_bit3 vss nmos_rvt nfin=192 asej={192*fin_area} adej={192*fin_area} psej={192*fin_perimeter} pdej={192*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(192), 1)} $ 8 units
Rdown_bit3 down_source_bit3 vss {2k*rscale} $ 8 units
Nn_down_enable_bit3 down_sum icode3 down_drain_bit3 vss nmos_slvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ static switch, 15 to 40 mv; small, since its diffusion sits on the summing node
Nn_down_park_bit3 down_drain_bit3 icode3b vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ parks an unused group's drain at the rail

* steering
Np_steer_up vctrl upb up_sum vdd pmos_slvt nfin=28 asej={28*fin_area} adej={28*fin_area} psej={28*fin_perimeter} pdej={28*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(28), 1)} $ under 140 mv at 20 units; smaller than the down pair, since up_sum already carries the wider up units
Np_dump_up dump up up_sum vdd pmos_slvt nfin=28 asej={28*fin_area} adej={28*fin_area} psej={28*fin_perimeter} pdej={28*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(28), 1)} $ same as its partner
Nn_steer_down vctrl dn down_sum vss nmos_slvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ small drop at 20 units
Nn_dump_down dump dnb down_sum vss nmos_slvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ same as its partner

* matching amplifier, holds the dump node at vctrl so that up equals dn while both dump
Nn_match_tail match_tail pump_n vss vss nmos_slvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ eight bias diodes, gm for a loop that settles in a few ns
Nn_match_vctrl match_mirror vctrl match_tail vss nmos_slvt nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(128), 1)} $ low density, works down to 0.3 v, small offset
Nn_match_dump match_out dump match_tail vss nmos_slvt nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(128), 1)} $ low density, works down to 0.3 v, small offset
Np_match_mirror match_mirror match_mirror vdd vdd pmos_slvt nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(128), 1)} $ mirror load, sixteen fins a tail fin, so its diode sits near the converter gate
Np_match_load match_out match_mirror vdd vdd pmos_slvt nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(128), 1)} $ mirror load
* a 4 pf capacitor here once stored the correction of each lock and gave it back over some 40 ns, a slow
* mode of the whole loop; with a high crossover and a small capacitor the amplifier keeps no such state
Rmatch_zero match_out match_zero {40k*rscale} $ crossover gain, since the dump capacitor is a second integrator
Cmatch match_zero vss {0.1p*cscale} $ a vctrl step overshoots under 60% at every corner, code and vctrl
Rdump_keep dump vctrl {10meg*rscale} $ defines the dump node while both switches feed vctrl, under a nanoampere
* the dump capacitor follows the code as the units do, so the matching loop keeps one gain at every code
Cdump dump vss {1p*cscale} $ integrates the up and dn difference while both dump, 5 units
Cdump_bit0 dump dump_bit0 {0.2p*cscale} $ 1 unit
Nn_dump_bit0 dump_bit0 icode0 vss vss nmos_slvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ 1 unit, grounds its capacitor
Cdump_bit1 dump dump_bit1 {0.4p*cscale} $ 2 units
Nn_dump_bit1 dump_bit1 icode1 vss vss nmos_slvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ 2 units, grounds its capacitor
Cdump_bit2 dump dump_bit2 {0.8p*cscale} $ 4 units
Nn_dump_bit2 dump_bit2 icode2 vss vss nmos_slvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ 4 units, grounds its capacitor
Cdump_bit3 dump dump_bit3 {1.6p*cscale} $ 8 units
Nn_dump_bit3 dump_bit3 icode3 vss vss nmos_slvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ 8 units, grounds its capacitor

* preset
Np_preset vctrl ready vtop vdd pmos_lvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ below the divider resistance at ss_hot with vctrl near vpre, lvt for low leakage

* wire load
Cw_icode0b icode0b vss {wire*cscale}
Cw_icode1b icode1b vss {wire*cscale}
Cw_icode2b icode2b vss {wire*cscale}
Cw_icode3b icode3b vss {wire*cscale}
Cw_down_gate down_gate vss {wire*cscale}
Cw_down_diode_source down_diode_source vss {wire*cscale}
Cw_up_diode_source up_diode_source vss {wire*cscale}
Cw_up_gate up_gate vss {wire*cscale}
Cw_convert_source convert_source vss {wire*cscale}
Cw_up_source_fixed up_source_fixed vss {wire*cscale}
Cw_up_source_bit0 up_source_bit0 vss {wire*cscale}
Cw_up_drain_bit0 up_drain_bit0 vss {wire*cscale}
Cw_up_source_bit1 up_source_bit1 vss {wire*cscale}
Cw_up_drain_bit1 up_drain_bit1 vss {wire*cscale}
Cw_up_source_bit2 up_source_bit2 vss {wire*cscale}
Cw_up_drain_bit2 up_drain_bit2 vss {wire*cscale}
Cw_up_source_bit3 up_source_bit3 vss {wire*cscale}
Cw_up_drain_bit3 up_drain_bit3 vss {wire*cscale}
Cw_down_source_fixed down_source_fixed vss {wire*cscale}
Cw_down_source_bit0 down_source_bit0 vss {wire*cscale}
Cw_down_drain_bit0 down_drain_bit0 vss {wire*cscale}
Cw_down_source_bit1 down_source_bit1 vss {wire*cscale}
Cw_down_drain_bit1 down_drain_bit1 vss {wire*cscale}
Cw_down_source_bit2 down_source_bit2 vss {wire*cscale}
Cw_down_drain_bit2 down_drain_bit2 vss {wire*cscale}
Cw_down_source_bit3 down_source_bit3 vss {wire*cscale}
Cw_down_drain_bit3 down_drain_bit3 vss {wire*cscale}
Cw_up_sum up_sum vss {wire*cscale}
Cw_down_sum down_sum vss {wire*cscale}
Cw_dump dump vss {wire*cscale}
Cw_dump_bit0 dump_bit0 vss {wire*cscale}
Cw_dump_bit1 dump_bit1 vss {wire*cscale}
Cw_dump_bit2 dump_bit2 vss {wire*cscale}
Cw_dump_bit3 dump_bit3 vss {wire*cscale}
Cw_match_tail match_tail vss {wire*cscale}
Cw_match_mirror match_mirror vss {wire*cscale}
Cw_match_out match_out vss {wire*cscale}
Cw_match_zero match_zero vss {wire*cscale}
.ends charge_pump
