.subckt arbiter ck_ref ck_fb ck_band band_test wsel0 wsel1 vbp vbn late vdd vss

* band select
Np_band_b band_test_b band_test vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ static select, minimum size
Nn_band_b band_test_b band_test vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0, 0.015/sqrt(1), 1)} $ static select, minimum size

* feedback mux
Nn_fb_line fb_mux band_test_b ck_fb vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ passes the starved gates within a few ps
Np_fb_line fb_mux band_test ck_fb vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ passes the starved gates within a few ps
Nn_fb_band fb_mux band_test ck_band vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the line side
Np_fb_band fb_mux band_test_b ck_band vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as the line side

* reference mux, a copy held on ck_ref
Nn_ref_line ref_mux vdd ck_ref vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ copy of the feedback mux
Np_ref_line ref_mux vss ck_ref vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ copy of the feedback mux
Nn_ref_idle ref_mux vss vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ off, loads ref_mux as the band side does
Np_ref_idle ref_mux vdd vss vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ off, loads ref_mux as the band side does

* starved stage, reference side
Np_ref_starve ref_up vbp vdd vdd pmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ quarter of a line stage
Np_ref_switch ref_slow ref_mux ref_up vdd pmos_slvt nfin=12 delvtrand={mismatch*agauss(0, 0.015/sqrt(12), 1)} $ quarter of a line switch
Nn_ref_switch ref_slow ref_mux ref_down vss nmos_slvt nfin=12 delvtrand={mismatch*agauss(0, 0.015/sqrt(12), 1)} $ quarter of a line switch
Nn_ref_starve ref_down vbn vss vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ quarter of a line stage
Cref_slow ref_slow vss {5f*cscale} $ quarter of the line node load
Cref_step ref_slow ref_step {3.8f*cscale} $ sets s = +6 ps
Nn_ref_step ref_step wsel0 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ r*c well under the step

* starved stage, feedback side
Np_fb_starve fb_up vbp vdd vdd pmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ as reference side
Np_fb_switch fb_slow fb_mux fb_up vdd pmos_slvt nfin=12 delvtrand={mismatch*agauss(0, 0.015/sqrt(12), 1)} $ as reference side
Nn_fb_switch fb_slow fb_mux fb_down vss nmos_slvt nfin=12 delvtrand={mismatch*agauss(0, 0.015/sqrt(12), 1)} $ as reference side
Nn_fb_starve fb_down vbn vss vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 0.015/sqrt(16), 1)} $ as reference side
Cfb_slow fb_slow vss {5.45f*cscale} $ 0.45 fF over the reference side cancels the saff aperture
Cfb_step fb_slow fb_step {3.5f*cscale} $ sets s = -6 ps
Nn_fb_step fb_step wsel1 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ as reference side

* restoring inverters
Np_ref_sharp ref_sharp ref_slow vdd vdd pmos_lvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ drives one saff clock and one tap inverter
Nn_ref_sharp ref_sharp ref_slow vss vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ drives one saff clock and one tap inverter
Np_fb_sharp fb_sharp fb_slow vdd vdd pmos_lvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ as reference side
Nn_fb_sharp fb_sharp fb_slow vss vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0, 0.015/sqrt(4), 1)} $ as reference side

* sampler, with a mirrored dummy so both buffers see one clock and one d load
xm mid vdd vss midrail
xs ref_sharp fb_sharp mid early vdd vss saff
xs_dummy fb_sharp ref_sharp mid dummy_q vdd vss saff

* early to late
Np_late late early vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ drives a short route
Nn_late late early vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 0.015/sqrt(2), 1)} $ drives a short route

* wire load
Cw_band_test_b band_test_b vss {wire*cscale}
Cw_fb_mux fb_mux vss {wire*cscale}
Cw_ref_mux ref_mux vss {wire*cscale}
Cw_ref_up ref_up vss {wire*cscale}
Cw_ref_down ref_down vss {wire*cscale}
Cw_ref_slow ref_slow vss {wire*cscale}
Cw_ref_step ref_step vss {wire*cscale}
Cw_fb_up fb_up vss {wire*cscale}
Cw_fb_down fb_down vss {wire*cscale}
Cw_fb_slow fb_slow vss {wire*cscale}
Cw_fb_step fb_step vss {wire*cscale}
Cw_ref_sharp ref_sharp vss {wire*cscale}
Cw_fb_sharp fb_sharp vss {wire*cscale}
Cw_mid mid vss {wire*cscale}
Cw_early early vss {wire*cscale}
Cw_dummy_q dummy_q vss {wire*cscale}
.ends arbiter
