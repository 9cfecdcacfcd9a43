pfd check at tt, 2 ghz, zero skew

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../circuits/phase_buffer.sp
.include ../circuits/pfd.sp
.temp 25
.param vdd=0.7 cscale=1 rscale=1 wire=0.15f mismatch=0
.option method=trap

* supplies and clocks
Vsupply vdd 0 {vdd}
Vpfd vdd_pfd 0 {vdd}
Vref ref_source 0 PULSE(0 {vdd} 500p 15p 15p 235p 500p)
* ck_fb lags ck_ref by one period, as the line output does at lock
Vfb fb_source 0 PULSE(0 {vdd} 1000p 15p 15p 235p 500p)
Vstart start 0 PWL(0 0 1650p 0 1670p {vdd})
Xref_buffer ref_source ck_ref vdd 0 phase_buffer
Xfb_buffer fb_source ck_fb vdd 0 phase_buffer

Xpfd ck_ref ck_fb start ready up upb dn dnb vdd_pfd 0 pfd

* pump switch gates and wire
Nload_up 0 up 0 0 nmos_slvt nfin=8
Nload_upb 0 upb 0 0 nmos_slvt nfin=8
Nload_dn 0 dn 0 0 nmos_slvt nfin=8
Nload_dnb 0 dnb 0 0 nmos_slvt nfin=8
Cwire_up up 0 {0.5f*cscale}
Cwire_upb upb 0 {0.5f*cscale}
Cwire_dn dn 0 {0.5f*cscale}
Cwire_dnb dnb 0 {0.5f*cscale}
Cready ready 0 {1f*cscale}

.tran 0.5p 5000p

.control
pre_set num_threads=1
pre_set ng_nomodcheck
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
run

* outputs stay low before start, and the edge at 2000p that sets ready gives no up pulse
meas tran ready_before max v(ready) from=0 to=1640p
meas tran up_before max v(up) from=0 to=2400p
meas tran dn_before max v(dn) from=0 to=2400p
meas tran ready_rise when v(ready)=0.35 rise=1

* third comparison, source edges at 3500p
meas tran up_rise when v(up)=0.35 rise=3
meas tran up_fall when v(up)=0.35 fall=3
meas tran dn_rise when v(dn)=0.35 rise=3
meas tran dn_fall when v(dn)=0.35 fall=3
meas tran upb_fall when v(upb)=0.35 fall=3

meas tran supply_current avg i(vpfd) from=3000p to=5000p

let width_up = up_fall - up_rise
let width_dn = dn_fall - dn_rise
let width_difference = width_dn - width_up
let first_fall = (up_fall + dn_fall - abs(up_fall - dn_fall)) / 2
let last_rise = (up_rise + dn_rise + abs(up_rise - dn_rise)) / 2
let overlap = first_fall - last_rise
let up_upb_skew = up_rise - upb_fall
let power = -supply_current * 0.7
print width_up width_dn width_difference overlap up_upb_skew power

* a missing measurement leaves its check uncounted, so the deck cannot pass by accident
let passed = 0
if ready_before < 0.07 & up_before < 0.07 & dn_before < 0.07
  let passed = passed + 1
else
  echo "fail: output high before start or on the hidden edge"
end
if overlap > 35e-12 & overlap < 50e-12
  let passed = passed + 1
else
  echo "fail: overlap outside 35 to 50 ps"
end
if abs(width_difference) < 0.5e-12
  let passed = passed + 1
else
  echo "fail: up and dn widths differ by more than 0.5 ps"
end
if passed = 3
  echo "pfd check passed"
else
  echo "pfd check failed"
end
.endc

.end
