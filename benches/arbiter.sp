arbiter thresholds, input skew stepped over reference cycles with the window setting changed in the same run

.include include.sp
.csparam wire_used={wire}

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
.csparam ramp0={ramp0}
.csparam ramp1={ramp1}
.csparam ramp2={ramp2}
.csparam table={table}
.csparam tstep={tstep}
.csparam tmax={tmax}

* abstol and chgtol keep the bias reference node from collapsing the step after the power-up
.options method=trap reltol=1e-4 abstol=1e-10 chgtol=1e-16

.control
* cycle plan: settle cycles, then a ramp of points steps of dstep about the centre of each setting whose ramp
* flag is set, in the order none, wsel1, wsel0; the wsel1 ramp falls and the others rise. with table=1, then
* the known-answer skews for each setting.
* the sampler leans towards its last decision, so each edge is approached from the side the loop leaves it by:
* wsel1 from late, the others from early. a ramp that starts where the one before it ended needs no guard;
* any other gets a guard cycle 2 ps outside it first.
let centres = vector(3)
let centres[0] = centre0
let centres[1] = centre1
let centres[2] = centre2
let flags = vector(3)
let flags[0] = ramp0
let flags[1] = ramp1
let flags[2] = ramp2
let order = vector(3)
let order[0] = 0
let order[1] = 2
let order[2] = 1
let answers = vector(5)
let answers[0] = -10p
let answers[1] = -3p
let answers[2] = 0
let answers[3] = 3p
let answers[4] = 10p

* count
let count = settle + table*15
let side = 0
let segment = 0
while segment lt 3
  let setting = order[segment]
  if flags[setting] eq 1
    let sense = 1 - 2*(setting eq 2)
    let count = count + points + (side ne sense)
    let side = -sense
  end
  let segment = segment + 1
end
let skew = vector(count)
let code = vector(count)

* settle at the first ramp's guard
let k = 0
let segment = 0
while segment lt 3
  let setting = order[segment]
  if flags[setting] eq 1
    if k eq 0
      let sense = 1 - 2*(setting eq 2)
      while k lt settle
        let skew[k] = centres[setting] - sense*((points - 1)/2*dstep + 2p)
        let code[k] = setting
        let k = k + 1
      end
    end
  end
  let segment = segment + 1
end

* ramps
let side = 0
let segment = 0
while segment lt 3
  let setting = order[segment]
  if flags[setting] eq 1
    let sense = 1 - 2*(setting eq 2)
    let first = centres[setting] - sense*(points - 1)/2*dstep
    if side ne sense
      let skew[k] = first - sense*2p
      let code[k] = setting
      let k = k + 1
    end
    let step = 0
    while step lt points
      let skew[k] = first + sense*step*dstep
      let code[k] = setting
      let k = k + 1
      let step = step + 1
    end
    let side = -sense
  end
  let segment = segment + 1
end

* known answers, far from every threshold but the tie at s = 0, so they need no guard
if table eq 1
  let setting = 0
  while setting lt 3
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

* sources fall at the edge time, since the kit inverter turns them over; wsel moves half a cycle early and
* only where the setting changes. both sources rise together at the half period, as only the falling source
* edges are compared.
let edge = 15p
let ref_points = vector(8*count + 2)
let fb_points = vector(8*count + 2)
let ref_points[0] = 0
let ref_points[1] = vdd
let fb_points[0] = 0
let fb_points[1] = vdd
let changes = 0
let k = 1
while k lt count
  let changes = changes + (code[k] ne code[k - 1])
  let k = k + 1
end
let w0_points = vector(4*changes + 2)
let w1_points = vector(4*changes + 2)
let w0_points[0] = 0
let w0_points[1] = (code[0] eq 1)*vdd
let w1_points[0] = 0
let w1_points[1] = (code[0] eq 2)*vdd
let wsel = 2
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
  let fb_points[index + 4] = start + period/2
  let fb_points[index + 5] = 0
  let fb_points[index + 6] = start + period/2 + edge
  let fb_points[index + 7] = vdd
  if k gt 0
    if code[k] ne code[k - 1]
      let change = start - period/2
      let w0_points[wsel] = change
      let w0_points[wsel + 1] = (code[k - 1] eq 1)*vdd
      let w0_points[wsel + 2] = change + 20p
      let w0_points[wsel + 3] = (code[k] eq 1)*vdd
      let w1_points[wsel] = change
      let w1_points[wsel + 1] = (code[k - 1] eq 2)*vdd
      let w1_points[wsel + 2] = change + 20p
      let w1_points[wsel + 3] = (code[k] eq 2)*vdd
      let wsel = wsel + 4
    end
  end
  let k = k + 1
end
alter @vref[pwl] = ref_points
alter @vfb[pwl] = fb_points
alter @vw0[pwl] = w0_points
alter @vw1[pwl] = w1_points

* tmax only bounds the quiet part of each cycle; the edges take the steps that trtol and reltol give them
* the run powers up without an operating point, which the bias block does not always reach under mismatch
let stop = lead + (count + 1)*period
tran $&tstep $&stop 0 $&tmax uic
set numdgt=15
set wr_vecnames
set wr_singlescale
wrdata arbiter.txt v(lb000) v(lb360) v(late) v(w0) v(w1)
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
