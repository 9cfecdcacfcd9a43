arbiter thresholds, input skew stepped over reference cycles with the window setting changed in the same run

.include include.sp

* bias at the operating point of the band under test
vsupply vdd 0 {vdd}
vc vctrl 0 {vctrl}
vb0 b0 0 {band0*vdd}
vb1 b1 0 {band1*vdd}
vb2 b2 0 {band2*vdd}
xbias vctrl vbp vbn pump_p pump_n vdd 0 bias

* edges and settings, rewritten by the control block
vref src_ref 0 pwl(0 {vdd} 1n {vdd})
vfb src_fb 0 pwl(0 {vdd} 1n {vdd})
vw0 w0 0 pwl(0 0 1n 0)
vw1 w1 0 pwl(0 0 1n 0)

* kit inverters and loop buffers, then the arbiter
xdrive_ref 0 vdd src_ref ref INVx2_ASAP7_75t_R
xdrive_fb 0 vdd src_fb fb INVx2_ASAP7_75t_R
xlb000 ref lb000 vdd 0 phase_buffer
xlb360 fb lb360 vdd 0 phase_buffer
xarb lb000 lb360 w0 w1 b0 b1 b2 vbp vbn late vdd 0 arbiter
Clate late 0 {1f*cscale}

.csparam vdd={vdd}
.csparam period={period}
.csparam lead={lead}
.csparam settle={settle}
.csparam points={points}
.csparam dstep={dstep}
.csparam centre0={centre0}
.csparam centre1={centre1}
.csparam centre2={centre2}
.csparam table={table}

* cycle plan: settle cycles, then for each setting a guard cycle 2 ps outside its ramp and a ramp of points
* steps of dstep about its centre, in the order none, wsel1, wsel0. the wsel1 ramp falls and the others rise.
* with table=1, then per setting a guard cycle and the known-answer skews.
* the sampler leans towards its last decision, so each edge is approached from the side the loop leaves it
* by: wsel1 from late, the others from early, and the guard sets that side first
.param cycles={settle + 3*(points + 1) + table*18}
* a 2 ps step with trtol=1 gives the decisions of a 1 ps step at half the cost; abstol and chgtol keep the bias
* reference node from collapsing the step at ff_cold
.options method=trap reltol=1e-4 trtol=1 abstol=1e-10 chgtol=1e-16
* the run powers up without an operating point, which the bias block does not always reach under mismatch
.tran {tstep} {lead + (cycles + 1)*period} 0 {tstep} uic

.control
let count = settle + 3*(points + 1) + table*18
let skew = vector(count)
let code = vector(count)
let answers = vector(5)
let answers[0] = -10p
let answers[1] = -3p
let answers[2] = 0
let answers[3] = 3p
let answers[4] = 10p
let centres = vector(3)
let centres[0] = centre0
let centres[1] = centre1
let centres[2] = centre2

* cycle plan
let order = vector(3)
let order[0] = 0
let order[1] = 2
let order[2] = 1
let k = 0
while k lt count
  let skew[k] = centres[0] - (points - 1)/2*dstep - 2p
  let code[k] = 0
  let k = k + 1
end
let k = settle
let segment = 0
while segment lt 3
  let setting = order[segment]
  let sense = 1 - 2*(setting eq 2)
  let first = centres[setting] - sense*(points - 1)/2*dstep
  let skew[k] = first - sense*2p
  let code[k] = setting
  let k = k + 1
  let step = 0
  while step lt points
    let skew[k] = first + sense*step*dstep
    let code[k] = setting
    let k = k + 1
    let step = step + 1
  end
  let segment = segment + 1
end
if table eq 1
  let setting = 0
  while setting lt 3
    let skew[k] = answers[0]
    let code[k] = setting
    let k = k + 1
    let step = 0
    while step lt 5
      let skew[k] = answers[step]
      let code[k] = setting
      let k = k + 1
      let step = step + 1
    end
    let setting = setting + 1
  end
end

* sources fall at the edge time, since the kit inverter turns them over; wsel moves half a cycle early
let edge = 15p
let ref_points = vector(8*count + 2)
let fb_points = vector(8*count + 2)
let w0_points = vector(8*count + 2)
let w1_points = vector(8*count + 2)
let ref_points[0] = 0
let ref_points[1] = vdd
let fb_points[0] = 0
let fb_points[1] = vdd
let w0_points[0] = 0
let w0_points[1] = (code[0] eq 1)*vdd
let w1_points[0] = 0
let w1_points[1] = (code[0] eq 2)*vdd
let k = 0
while k lt count
  let start = lead + k*period
  let at = start + skew[k]
  let index = 8*k + 2
  let ref_points[index] = start
  let ref_points[index + 1] = vdd
  let ref_points[index + 2] = start + edge
  let ref_points[index + 3] = 0
  let ref_points[index + 4] = start + period/2
  let ref_points[index + 5] = 0
  let ref_points[index + 6] = start + period/2 + edge
  let ref_points[index + 7] = vdd
  let fb_points[index] = at
  let fb_points[index + 1] = vdd
  let fb_points[index + 2] = at + edge
  let fb_points[index + 3] = 0
  let fb_points[index + 4] = at + period/2
  let fb_points[index + 5] = 0
  let fb_points[index + 6] = at + period/2 + edge
  let fb_points[index + 7] = vdd
  let before = k - (k gt 0)
  let change = start - period/2
  let w0_points[index] = change
  let w0_points[index + 1] = (code[before] eq 1)*vdd
  let w0_points[index + 2] = change + 20p
  let w0_points[index + 3] = (code[k] eq 1)*vdd
  let w1_points[index] = change
  let w1_points[index + 1] = (code[before] eq 2)*vdd
  let w1_points[index + 2] = change + 20p
  let w1_points[index + 3] = (code[k] eq 2)*vdd
  let w0_points[index + 4] = start + period/4
  let w0_points[index + 5] = (code[k] eq 1)*vdd
  let w0_points[index + 6] = start + period/4 + 1p
  let w0_points[index + 7] = (code[k] eq 1)*vdd
  let w1_points[index + 4] = start + period/4
  let w1_points[index + 5] = (code[k] eq 2)*vdd
  let w1_points[index + 6] = start + period/4 + 1p
  let w1_points[index + 7] = (code[k] eq 2)*vdd
  let k = k + 1
end
alter @vref[pwl] = ref_points
alter @vfb[pwl] = fb_points
alter @vw0[pwl] = w0_points
alter @vw1[pwl] = w1_points
run
set wr_vecnames
set wr_singlescale
wrdata arbiter.txt v(lb000) v(lb360) v(late) v(w0) v(w1)
echo DONE
.endc
.end
