closed loop on transistors
* include.sp sets the corner, the circuits, the codes, the times and the reference source (vsrc src 0 ...)
.include include.sp
.csparam wire_used={wire}
.csparam cycle_time={period} release_time={release} cap_time={cap} supply={vdd} half_supply={vdd/2}
.csparam settle_count={settle_count} settle_spread={settle_spread} tail_count={tail_count} pair_count={pair}

vsupply vdd 0 {vdd}

* the arbiter's groups, each on its own supply
varbiter_tap_buffers vdd_arbiter_buffers 0 {vdd}
varbiter_legs vdd_arbiter_legs 0 {vdd}
varbiter_chains vdd_arbiter_chains 0 {vdd}
varbiter_sampler vdd_arbiter_sampler 0 {vdd}
varbiter_bias vdd_arbiter_bias 0 {vdd}

vb0 b0 0 {band0*vdd}
vb1 b1 0 {band1*vdd}
vb2 b2 0 {band2*vdd}
vi0 i0 0 {icode0*vdd}
vi1 i1 0 {icode1*vdd}
vi2 i2 0 {icode2*vdd}
vi3 i3 0 {icode3*vdd}

* arbiter controls at the reset state
vm0 m0 0 {mode0*vdd}
vm1 m1 0 {mode1*vdd}
vk0 k0 0 {kcode0*vdd}
vk1 k1 0 {kcode1*vdd}
vs0 s0 0 {step0*vdd}
vs1 s1 0 {step1*vdd}
vs2 s2 0 {step2*vdd}
vs3 s3 0 {step3*vdd}
vs4 s4 0 {step4*vdd}
vs5 s5 0 {step5*vdd}
vo0 o0 0 {offset0*vdd}
vo1 o1 0 {offset1*vdd}
vo2 o2 0 {offset2*vdd}
vo3 o3 0 {offset3*vdd}
vo4 o4 0 {offset4*vdd}

* start low holds the preset while the line powers up
vstart start 0 pwl(0 0 {release} 0 {release+20p} {vdd})

* clear pulse in the preset, as the controller gives after reset, since the monitor's latch powers up at random
vclear clear 0 pwl(0 0 {release/4} 0 {release/4+20p} {vdd} {release/2} {vdd} {release/2+20p} 0)

* window pair over the last cycles: +6 ps, then -6 ps, placed before the cap and moved by the control block
.param plus={cap-2*pair*period} minus={cap-pair*period}
vws0 ws0 0 pwl(0 0 {plus} 0 {plus+20p} {vdd} {minus} {vdd} {minus+20p} 0)
vws1 ws1 0 pwl(0 0 {minus} 0 {minus+20p} {vdd})

vdrive drive 0 {vdd}
xdrive 0 drive src ref INVx2_ASAP7_75t_R
xdll ref start b0 b1 b2 i0 i1 i2 i3 ws0 ws1 m0 m1 k0 k1 s0 s1 s2 s3 s4 s5 o0 o1 o2 o3 o4 clear
+ p045 p090 p135 p180 p225 p270 p315 p360 clk4 w1 w2 w3 w4 w5 w6 w7 w8 late_r missing ready vctrl
+ vdd_arbiter_buffers vdd_arbiter_legs vdd_arbiter_chains vdd_arbiter_sampler vdd_arbiter_bias vdd 0 dll

* sampler loads
Cs045 p045 0 {10f*cscale}
Cs090 p090 0 {10f*cscale}
Cs135 p135 0 {10f*cscale}
Cs180 p180 0 {10f*cscale}
Cs225 p225 0 {10f*cscale}
Cs270 p270 0 {10f*cscale}
Cs315 p315 0 {10f*cscale}
Cs360 p360 0 {10f*cscale}

* no operating point for the whole line at ff_cold, so the run powers up from the initial conditions in include.sp.
* trtol and abstol keep the kit inverter's extracted nodes from collapsing the step near 16 ns at ff_cold
.options method=trap reltol=1e-4 trtol=1 abstol=1e-10 klu
.tran 0.5p {cap} 0 1p uic

* written vectors only
.save v(xdll.ck000) v(xdll.ck360) v(vctrl) v(ready) v(clk4) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) v(w8)
+ v(late_r) v(missing) v(ws0) v(ws1) i(vsupply) i(varbiter_tap_buffers) i(varbiter_legs) i(varbiter_chains) i(varbiter_sampler) i(varbiter_bias)

.control
set wr_vecnames
set wr_singlescale

* the run ends tail_count cycles after the error has settled, or at the cap, so its length follows the transistors.
* Once a cycle after release it pauses and measures the last settle_count errors, which have settled when they spread
* by no more than settle_spread. A failed meas keeps its old value, so each edge found is checked against its search
* start.
let next = release_time + (settle_count + 2) * cycle_time
let limit = cap_time - cycle_time / 2
let running = 0
if next < limit
  let running = 1
end

* CPU time at the start, the release, the settling point and the end, for the cost of a cycle in each phase.
* ngspice's own timers give wall time, so each mark reads this process's run time in ns from the kernel's schedstat.
* The backquote's shell is a child of ngspice, so its PPID is this process.
let marked = 0
if release_time < limit
  let marked = 1
  stop when time > $&release_time
end
echo cpu_mark start `cat /proc/${PPID}/schedstat`
run
if marked > 0
  echo cpu_mark release `cat /proc/${PPID}/schedstat`
  delete all
  if running > 0
    stop when time > $&next
  end
  resume
end
while running > 0
  let high = -1
  let low = 1
  let k = 1
  while k <= settle_count
    let from = next - (k + 1.5) * cycle_time
    let t_ref = 0
    meas tran t_ref when v(xdll.ck000)=$&half_supply rise=1 td=$&from
    let after = t_ref + cycle_time / 2
    let t_fb = 0
    meas tran t_fb when v(xdll.ck360)=$&half_supply rise=1 td=$&after
    let lost = (t_ref < from) + (t_fb < after)
    let skew = t_fb - t_ref - cycle_time
    if lost > 0
      let high = 1
      let low = -1
    end
    if skew > high
      let high = skew
    end
    if skew < low
      let low = skew
    end
    let k = k + 1
  end
  delete all
  if high - low <= settle_spread
    echo "settled_time = $&next"
    echo cpu_mark settled `cat /proc/${PPID}/schedstat`
    let next = next + tail_count * cycle_time
    let plus = next - 2 * pair_count * cycle_time
    let plus_up = plus + 20e-12
    let minus = next - pair_count * cycle_time
    let minus_up = minus + 20e-12
    alter @vws0[pwl] = [ 0 0 $&plus 0 $&plus_up $&supply $&minus $&supply $&minus_up 0 ]
    alter @vws1[pwl] = [ 0 0 $&minus 0 $&minus_up $&supply ]
    let running = 0
  else
    let next = next + cycle_time
  end

  * a resume after the transient has reached its stop time would start it again, so the last one runs to the cap
  if next < limit
    stop when time > $&next
  else
    let running = 0
  end
  resume
end
echo cpu_mark end `cat /proc/${PPID}/schedstat`
rusage all
wrdata loop.txt v(xdll.ck000) v(xdll.ck360) v(vctrl) v(ready) v(clk4) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) v(w8) v(late_r) v(missing) v(ws0) v(ws1) i(vsupply) i(varbiter_tap_buffers) i(varbiter_legs) i(varbiter_chains) i(varbiter_sampler) i(varbiter_bias)
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
