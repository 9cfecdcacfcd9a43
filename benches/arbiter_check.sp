arbiter check, tt

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../circuits/bias.sp
.include ../circuits/phase_buffer.sp
.include ../circuits/midrail.sp
.include ../circuits/saff.sp
.include ../circuits/arbiter.sp
.temp 25
.param vdd=0.7 cscale=1 rscale=1 wire=0.15f mismatch=0

vsup vdd 0 {vdd}
vctl vctrl 0 0.45
xb vctrl vbp vbn pump_p pump_n vdd 0 bias
vhigh high 0 {vdd}

* reference and feedback edges, fb shifted by e ps
vref src_ref 0 pulse(0 {vdd} 200p 15p 15p 235p 500p)
vfb_m10 src_m10 0 pulse(0 {vdd} 190p 15p 15p 235p 500p)
vfb_m3 src_m3 0 pulse(0 {vdd} 197p 15p 15p 235p 500p)
vfb_z0 src_z0 0 pulse(0 {vdd} 200p 15p 15p 235p 500p)
vfb_p3 src_p3 0 pulse(0 {vdd} 203p 15p 15p 235p 500p)
vfb_p10 src_p10 0 pulse(0 {vdd} 210p 15p 15p 235p 500p)

* known answers, late = e > s
xpr_s0_m10 src_ref ref_s0_m10 vdd 0 phase_buffer
xpf_s0_m10 src_m10 fb_s0_m10 vdd 0 phase_buffer
xa_s0_m10 ref_s0_m10 fb_s0_m10 0 0 0 0 vbp vbn late_s0_m10 vdd 0 arbiter
xpr_s0_m3 src_ref ref_s0_m3 vdd 0 phase_buffer
xpf_s0_m3 src_m3 fb_s0_m3 vdd 0 phase_buffer
xa_s0_m3 ref_s0_m3 fb_s0_m3 0 0 0 0 vbp vbn late_s0_m3 vdd 0 arbiter
xpr_s0_z0 src_ref ref_s0_z0 vdd 0 phase_buffer
xpf_s0_z0 src_z0 fb_s0_z0 vdd 0 phase_buffer
xa_s0_z0 ref_s0_z0 fb_s0_z0 0 0 0 0 vbp vbn late_s0_z0 vdd 0 arbiter
xpr_s0_p3 src_ref ref_s0_p3 vdd 0 phase_buffer
xpf_s0_p3 src_p3 fb_s0_p3 vdd 0 phase_buffer
xa_s0_p3 ref_s0_p3 fb_s0_p3 0 0 0 0 vbp vbn late_s0_p3 vdd 0 arbiter
xpr_s0_p10 src_ref ref_s0_p10 vdd 0 phase_buffer
xpf_s0_p10 src_p10 fb_s0_p10 vdd 0 phase_buffer
xa_s0_p10 ref_s0_p10 fb_s0_p10 0 0 0 0 vbp vbn late_s0_p10 vdd 0 arbiter
xpr_sp6_m10 src_ref ref_sp6_m10 vdd 0 phase_buffer
xpf_sp6_m10 src_m10 fb_sp6_m10 vdd 0 phase_buffer
xa_sp6_m10 ref_sp6_m10 fb_sp6_m10 0 0 high 0 vbp vbn late_sp6_m10 vdd 0 arbiter
xpr_sp6_m3 src_ref ref_sp6_m3 vdd 0 phase_buffer
xpf_sp6_m3 src_m3 fb_sp6_m3 vdd 0 phase_buffer
xa_sp6_m3 ref_sp6_m3 fb_sp6_m3 0 0 high 0 vbp vbn late_sp6_m3 vdd 0 arbiter
xpr_sp6_z0 src_ref ref_sp6_z0 vdd 0 phase_buffer
xpf_sp6_z0 src_z0 fb_sp6_z0 vdd 0 phase_buffer
xa_sp6_z0 ref_sp6_z0 fb_sp6_z0 0 0 high 0 vbp vbn late_sp6_z0 vdd 0 arbiter
xpr_sp6_p3 src_ref ref_sp6_p3 vdd 0 phase_buffer
xpf_sp6_p3 src_p3 fb_sp6_p3 vdd 0 phase_buffer
xa_sp6_p3 ref_sp6_p3 fb_sp6_p3 0 0 high 0 vbp vbn late_sp6_p3 vdd 0 arbiter
xpr_sp6_p10 src_ref ref_sp6_p10 vdd 0 phase_buffer
xpf_sp6_p10 src_p10 fb_sp6_p10 vdd 0 phase_buffer
xa_sp6_p10 ref_sp6_p10 fb_sp6_p10 0 0 high 0 vbp vbn late_sp6_p10 vdd 0 arbiter
xpr_sm6_m10 src_ref ref_sm6_m10 vdd 0 phase_buffer
xpf_sm6_m10 src_m10 fb_sm6_m10 vdd 0 phase_buffer
xa_sm6_m10 ref_sm6_m10 fb_sm6_m10 0 0 0 high vbp vbn late_sm6_m10 vdd 0 arbiter
xpr_sm6_m3 src_ref ref_sm6_m3 vdd 0 phase_buffer
xpf_sm6_m3 src_m3 fb_sm6_m3 vdd 0 phase_buffer
xa_sm6_m3 ref_sm6_m3 fb_sm6_m3 0 0 0 high vbp vbn late_sm6_m3 vdd 0 arbiter
xpr_sm6_z0 src_ref ref_sm6_z0 vdd 0 phase_buffer
xpf_sm6_z0 src_z0 fb_sm6_z0 vdd 0 phase_buffer
xa_sm6_z0 ref_sm6_z0 fb_sm6_z0 0 0 0 high vbp vbn late_sm6_z0 vdd 0 arbiter
xpr_sm6_p3 src_ref ref_sm6_p3 vdd 0 phase_buffer
xpf_sm6_p3 src_p3 fb_sm6_p3 vdd 0 phase_buffer
xa_sm6_p3 ref_sm6_p3 fb_sm6_p3 0 0 0 high vbp vbn late_sm6_p3 vdd 0 arbiter
xpr_sm6_p10 src_ref ref_sm6_p10 vdd 0 phase_buffer
xpf_sm6_p10 src_p10 fb_sm6_p10 vdd 0 phase_buffer
xa_sm6_p10 ref_sm6_p10 fb_sm6_p10 0 0 0 high vbp vbn late_sm6_p10 vdd 0 arbiter

* band_test takes ck_band in place of ck_fb
xpr_band src_ref ref_band vdd 0 phase_buffer
xpf_band src_p10 fb_band vdd 0 phase_buffer
xpb_band src_m10 band_band vdd 0 phase_buffer
xa_band ref_band fb_band band_band high 0 0 vbp vbn late_band vdd 0 arbiter

.options method=trap
.tran 0.5p 1700p

* sampled before the fourth reference edge
.measure tran s0_m10 find v(late_s0_m10) at=1650p
.measure tran s0_m3 find v(late_s0_m3) at=1650p
.measure tran s0_z0 find v(late_s0_z0) at=1650p
.measure tran s0_p3 find v(late_s0_p3) at=1650p
.measure tran s0_p10 find v(late_s0_p10) at=1650p
.measure tran sp6_m10 find v(late_sp6_m10) at=1650p
.measure tran sp6_m3 find v(late_sp6_m3) at=1650p
.measure tran sp6_z0 find v(late_sp6_z0) at=1650p
.measure tran sp6_p3 find v(late_sp6_p3) at=1650p
.measure tran sp6_p10 find v(late_sp6_p10) at=1650p
.measure tran sm6_m10 find v(late_sm6_m10) at=1650p
.measure tran sm6_m3 find v(late_sm6_m3) at=1650p
.measure tran sm6_z0 find v(late_sm6_z0) at=1650p
.measure tran sm6_p3 find v(late_sm6_p3) at=1650p
.measure tran sm6_p10 find v(late_sm6_p10) at=1650p
.measure tran band find v(late_band) at=1650p
.end
