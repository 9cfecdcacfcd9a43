arbiter decisions and pin timing over a plan of reference cycles

.include include.sp
.csparam wire_used={wire}

* bias at the locked vctrl of the band under test
vsupply vdd 0 {vdd}
vc vctrl 0 {vctrl}
xbias vctrl vbp vbn pump_p pump_n vdd 0 bias

* taps through the arbiter's buffers
* the tap edges and the control pins are pwl sources in include.sp, one reference cycle per step of the plan
xbuffer_ref tap_ref ck_ref vdd 0 arbiter_buffer
xbuffer_fb tap_fb ck_fb vdd 0 arbiter_buffer
xbuffer_cell tap_cell ck_cell vdd 0 arbiter_buffer
xarb ck_ref ck_fb ck_cell w0 w1 m0 m1 k0 k1 s0 s1 s2 s3 s4 s5 o0 o1 o2 o3 o4 vbp vbn late vdd vdd vdd vdd 0 arbiter
Clate late 0 {1f*cscale}
Cw_ck_ref ck_ref 0 {wire*cscale}
Cw_ck_fb ck_fb 0 {wire*cscale}
Cw_ck_cell ck_cell 0 {wire*cscale}

.csparam vdd={vdd}
.csparam stop={stop}

.options method=trap reltol=1e-3 abstol=1e-10 chgtol=1e-16
.tran {tstep} {stop} 0 {tmax}
.control
* newton iteration from all zeros fails at ss_hot, so the operating point comes from a short transient
optran 0 0 0 50p 5n 0

* events from include.sp: 1 opens a window at trtol 1 around a timed edge, 2 closes it, 3 takes a zero-mode
* decision for the offset search; supply comes from include.sp too, since vdd names the supply node's vector once
* the run starts
* the starved stages and their filtered bias move slowly, and trtol 7 throughout shifts the pin timing of a
* starved path by 0.1 to 0.8 ps
option trtol=$&loose
let started = 0
let k = 0
while k < events
  let at = event_time[k]
  stop when time > $&at
  if started
    resume
  else
    run
    let started = 1
  end
  delete all
  let kind = event_kind[k]
  if kind = 1
    option trtol=1
  end
  if kind = 2
    option trtol=$&loose
  end
  if kind = 3
    * keep the trial code when early, then apply the next trial, or the code found once the bits run out
    let late_now = v(late)[length(v(late)) - 1]
    if late_now < supply / 2
      let code = code + bit
    end
    echo "zero search: code $&trial late $&late_now"
    let bit = bit / 2
    let trial = code
    if bit >= 1
      let trial = code + bit
    end
    let rest = trial
    let weight = 16
    let index = 4
    while index >= 0
      let level = 0
      if rest >= weight
        let level = supply
        let rest = rest - weight
      end
      alter vo$&index = $&level
      let weight = weight / 2
      let index = index - 1
    end
  end
  let k = k + 1
end
if started
  resume
else
  run
end
rusage all
set numdgt=12
set wr_vecnames
set wr_singlescale
wrdata arbiter.txt v(tap_ref) v(tap_fb) v(tap_cell) v(xarb.sharp_ref) v(xarb.sharp_fb) v(late) v(o0) v(o1) v(o2)
+ v(o3) v(o4)
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
