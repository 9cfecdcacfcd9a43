.subckt arbiter ck_ref ck_fb wsel0 wsel1 band0 band1 band2 vbp vbn late vdd vss

* reference buffers
Np_in_ref in_ref ck_ref vdd vdd pmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ twice the old load on the loop buffer, halves the trip mismatch at the slow corner
Nn_in_ref in_ref ck_ref vss vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ twice the old load on the loop buffer, halves the trip mismatch at the slow corner
Np_drive_ref drive_ref in_ref vdd vdd pmos_lvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ fast edge into the starved switches, low mismatch in time
Nn_drive_ref drive_ref in_ref vss vss nmos_lvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ fast edge into the starved switches, low mismatch in time

* starved stage, wsel0 adds the step
* the step is the line's node load scaled, fixed part and band bank, so it stays a share of the cell delay
Np_starve_ref up_ref vbp vdd vdd pmos_slvt nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perimeter} pdej={256*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(256), 1)} $ twice the line's starving device, so step sigma near 1%
Np_switch_ref slow_ref drive_ref up_ref vdd pmos_slvt nfin=136 asej={136*fin_area} adej={136*fin_area} psej={136*fin_perimeter} pdej={136*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(136), 1)} $ the line's ratio of switch to starving device
Nn_switch_ref slow_ref drive_ref down_ref vss nmos_slvt nfin=136 asej={136*fin_area} adej={136*fin_area} psej={136*fin_perimeter} pdej={136*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(136), 1)} $ the line's ratio of switch to starving device
Nn_starve_ref down_ref vbn vss vss nmos_slvt nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perimeter} pdej={256*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(256), 1)} $ twice the line's starving device, so step sigma near 1%
Cstep_ref slow_ref step_ref {41.3f*cscale}
Cunit0_ref slow_ref unit0_ref {9.87f*cscale}
Nn_band0_ref unit0_ref band0 step_ref vss nmos_slvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ in series with the select, twice the line's switch per ff
Cunit1_ref slow_ref unit1_ref {19.74f*cscale}
Nn_band1_ref unit1_ref band1 step_ref vss nmos_slvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ 2 units
Cunit2_ref slow_ref unit2_ref {39.48f*cscale}
Nn_band2_ref unit2_ref band2 step_ref vss nmos_slvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ 4 units
Nn_select_ref step_ref wsel0 vss vss nmos_slvt nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(96), 1)} $ carries the whole step

* restoring gate, which also ends the sampler's evaluate phase
* a data edge just after the clock leaves the sampler half resolved, and its first decision can turn over a few
* hundred ps later, so the clock is a pulse of fixed length rather than half a reference period
Np_sharp_end_ref sharp_top_ref pulse_end vdd vdd pmos_lvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ twice the pull-up, as it sits in a stack
Np_sharp_ref sharp_ref slow_ref sharp_top_ref vdd pmos_lvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ twice the pull-up, as it sits in a stack
Nn_sharp_ref sharp_ref slow_ref vss vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ fast edge into the sampler
Nn_sharp_end_ref sharp_ref pulse_end vss vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ as the edge device, ends the pulse

* pulse timer
* the timer charges while drive_ref is low and runs down from the clock edge; it stays low for the rest of the
* high half, so the pulse fires once a cycle
Np_timer timer drive_ref vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ full charge within half a period at 2.4 ghz
Nn_timer timer sharp_ref vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ one fin into the capacitor gives about 95 ps at tt
Ctimer timer vss {6f*cscale}
Np_pulse_end pulse_end timer vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ drives the two end devices
Nn_pulse_end pulse_end timer vss vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ drives the two end devices

* feedback buffers
Np_in_fb in_fb ck_fb vdd vdd pmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ as the reference side
Nn_in_fb in_fb ck_fb vss vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ as the reference side
Np_drive_fb drive_fb in_fb vdd vdd pmos_lvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ as the reference side
Nn_drive_fb drive_fb in_fb vss vss nmos_lvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ as the reference side

* starved stage, wsel1 adds the step
* the feedback copy is smaller because the sampler moves more for a late data edge than for a late clock
Np_starve_fb up_fb vbp vdd vdd pmos_slvt nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perimeter} pdej={256*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(256), 1)} $ as the reference side
Np_switch_fb slow_fb drive_fb up_fb vdd pmos_slvt nfin=136 asej={136*fin_area} adej={136*fin_area} psej={136*fin_perimeter} pdej={136*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(136), 1)} $ as the reference side
Nn_switch_fb slow_fb drive_fb down_fb vss nmos_slvt nfin=136 asej={136*fin_area} adej={136*fin_area} psej={136*fin_perimeter} pdej={136*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(136), 1)} $ as the reference side
Nn_starve_fb down_fb vbn vss vss nmos_slvt nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perimeter} pdej={256*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(256), 1)} $ as the reference side
Cstep_fb slow_fb step_fb {36.5f*cscale}
Cunit0_fb slow_fb unit0_fb {8.29f*cscale}
Nn_band0_fb unit0_fb band0 step_fb vss nmos_slvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ as the reference side
Cunit1_fb slow_fb unit1_fb {16.59f*cscale}
Nn_band1_fb unit1_fb band1 step_fb vss nmos_slvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ as the reference side
Cunit2_fb slow_fb unit2_fb {33.18f*cscale}
Nn_band2_fb unit2_fb band2 step_fb vss nmos_slvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ as the reference side
Nn_select_fb step_fb wsel1 vss vss nmos_slvt nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(96), 1)} $ as the reference side

* restoring gate, its end input held low
Np_sharp_end_fb sharp_top_fb vss vdd vdd pmos_lvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ as the reference side, held on
Np_sharp_fb sharp_fb slow_fb sharp_top_fb vdd pmos_lvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(32), 1)} $ as the reference side
Nn_sharp_fb sharp_fb slow_fb vss vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ as the reference side
Nn_sharp_end_fb sharp_fb vss vss vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ as the reference side, held off

* dummy timer, the reference side's load on drive and sharp
Np_timer_fb timer_fb drive_fb vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the reference side
Nn_timer_fb timer_fb sharp_fb vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the reference side

* sampler aperture
* the latch still takes a data edge that comes a few ps after the clock, so the feedback side is held back
* the lag grows by about 60% at ss_hot and shrinks by 30% at ff_cold; a capacitor alone overshoots both ways with
* cscale and a gate load alone falls short, so the delay is split between the two
Caperture drive_fb vss {4f*cscale}
Np_aperture vdd drive_fb vdd vdd pmos_slvt nfin=80 asej={80*fin_area} adej={80*fin_area} psej={80*fin_perimeter} pdej={80*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(80), 1)} $ gate load, tracks the corners as the sampler's devices do

* sampler, clock from the reference side
* four reference copies in parallel halve the reference's own mismatch
xmid0 mid vdd vss midrail
xmid1 mid vdd vss midrail
xmid2 mid vdd vss midrail
xmid3 mid vdd vss midrail
xsample sharp_ref sharp_fb mid early vdd vss saff

* dummy sampler loads, each side sees one clock and one data input
Nn_dummy_tail dummy_clock sharp_fb vss vss nmos_slvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(8), 1)} $ as the sampler's tail
Np_dummy_precharge dummy_clock sharp_fb vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ as the sampler's four precharge devices
Np_dummy_tap dummy_tap sharp_ref vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the sampler's tap inverter
Nn_dummy_tap dummy_tap sharp_ref vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ as the sampler's tap inverter

* early to late
Np_late late early vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ drives the retiming flop
Nn_late late early vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ drives the retiming flop

* wire load
Cw_in_ref in_ref vss {wire*cscale}
Cw_drive_ref drive_ref vss {wire*cscale}
Cw_up_ref up_ref vss {wire*cscale}
Cw_down_ref down_ref vss {wire*cscale}
Cw_slow_ref slow_ref vss {wire*cscale}
Cw_step_ref step_ref vss {wire*cscale}
Cw_unit0_ref unit0_ref vss {wire*cscale}
Cw_unit1_ref unit1_ref vss {wire*cscale}
Cw_unit2_ref unit2_ref vss {wire*cscale}
Cw_sharp_ref sharp_ref vss {wire*cscale}
Cw_sharp_top_ref sharp_top_ref vss {wire*cscale}
Cw_timer timer vss {wire*cscale}
Cw_pulse_end pulse_end vss {wire*cscale}
Cw_in_fb in_fb vss {wire*cscale}
Cw_drive_fb drive_fb vss {wire*cscale}
Cw_up_fb up_fb vss {wire*cscale}
Cw_down_fb down_fb vss {wire*cscale}
Cw_slow_fb slow_fb vss {wire*cscale}
Cw_step_fb step_fb vss {wire*cscale}
Cw_unit0_fb unit0_fb vss {wire*cscale}
Cw_unit1_fb unit1_fb vss {wire*cscale}
Cw_unit2_fb unit2_fb vss {wire*cscale}
Cw_sharp_fb sharp_fb vss {wire*cscale}
Cw_sharp_top_fb sharp_top_fb vss {wire*cscale}
Cw_timer_fb timer_fb vss {wire*cscale}
Cw_mid mid vss {wire*cscale}
Cw_early early vss {wire*cscale}
Cw_dummy_clock dummy_clock vss {wire*cscale}
Cw_dummy_tap dummy_tap vss {wire*cscale}
.ends arbiter
