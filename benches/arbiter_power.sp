arbiter supply current by group, the top level with vctrl held at lock
* include.sp sets the corner, the circuits, vlock, the band, pump and arbiter pins, the window times, from, stop
* and the reference source vsrc
.include include.sp
.csparam wire_used={wire}
.csparam from={from}
.csparam stop={stop}
.csparam supply={vdd}

vsupply vdd 0 {vdd}

* the arbiter's groups, each on its own supply
varbiter_tap_buffers vdd_arbiter_buffers 0 {vdd}
varbiter_legs vdd_arbiter_legs 0 {vdd}
varbiter_chains vdd_arbiter_chains 0 {vdd}
varbiter_sampler vdd_arbiter_sampler 0 {vdd}
varbiter_bias vdd_arbiter_bias 0 {vdd}

vc vctrl 0 {vlock}
vb0 b0 0 {band0*vdd}
vb1 b1 0 {band1*vdd}
vb2 b2 0 {band2*vdd}
vi0 i0 0 {icode0*vdd}
vi1 i1 0 {icode1*vdd}
vi2 i2 0 {icode2*vdd}
vi3 i3 0 {icode3*vdd}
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
vstart start 0 {vdd}
vclear clear 0 0

* window pair as in the loop bench's last cycles: none, then +6 ps, then -6 ps
vws0 ws0 0 pwl(0 0 {plus} 0 {plus+20p} {vdd} {minus} {vdd} {minus+20p} 0)
vws1 ws1 0 pwl(0 0 {minus} 0 {minus+20p} {vdd})

vdrive drive 0 {vdd}
xdrive 0 drive src ref INVx2_ASAP7_75t_R
xdll ref start b0 b1 b2 i0 i1 i2 i3 ws0 ws1 m0 m1 k0 k1 s0 s1 s2 s3 s4 s5 o0 o1 o2 o3 o4 clear
+ p045 p090 p135 p180 p225 p270 p315 p360 clk4 w1 w2 w3 w4 w5 w6 w7 w8 late_r missing ready vctrl
+ vdd_arbiter_buffers vdd_arbiter_legs vdd_arbiter_chains vdd_arbiter_sampler vdd_arbiter_bias vdd 0 dll

Cs045 p045 0 {10f*cscale}
Cs090 p090 0 {10f*cscale}
Cs135 p135 0 {10f*cscale}
Cs180 p180 0 {10f*cscale}
Cs225 p225 0 {10f*cscale}
Cs270 p270 0 {10f*cscale}
Cs315 p315 0 {10f*cscale}
Cs360 p360 0 {10f*cscale}

.options method=trap reltol=1e-4 abstol=1e-10 klu
.tran 0.5p {stop} 0 1p uic
.save v(xdll.ck000) v(xdll.ck360) v(xdll.ab000) v(xdll.ab360) v(late_r) i(vsupply) i(varbiter_tap_buffers)
+ i(varbiter_legs) i(varbiter_chains) i(varbiter_sampler) i(varbiter_bias)

.control
run
rusage all
meas tran i_rest avg i(vsupply) from=$&from to=$&stop
meas tran i_tap_buffers avg i(varbiter_tap_buffers) from=$&from to=$&stop
meas tran i_legs avg i(varbiter_legs) from=$&from to=$&stop
meas tran i_chains avg i(varbiter_chains) from=$&from to=$&stop
meas tran i_sampler avg i(varbiter_sampler) from=$&from to=$&stop
meas tran i_bias avg i(varbiter_bias) from=$&from to=$&stop
let arbiter = i_tap_buffers + i_legs + i_chains + i_sampler + i_bias
let power = -1e3 * supply * (i_rest + arbiter)
let arbiter_power = -1e3 * supply * arbiter
let tap_buffers = -1e3 * supply * i_tap_buffers
let legs = -1e3 * supply * i_legs
let chains = -1e3 * supply * i_chains
let sampler = -1e3 * supply * i_sampler
let bias = -1e3 * supply * i_bias
echo "power_mw = $&power"
echo "arbiter_power_mw = $&arbiter_power"
echo "arbiter_tap_buffers_mw = $&tap_buffers"
echo "arbiter_legs_mw = $&legs"
echo "arbiter_chains_mw = $&chains"
echo "arbiter_sampler_mw = $&sampler"
echo "arbiter_bias_mw = $&bias"
set wr_vecnames
set wr_singlescale
wrdata arbiter_power.txt v(xdll.ck000) v(xdll.ck360) v(xdll.ab000) v(xdll.ab360) v(late_r) i(vsupply) i(varbiter_tap_buffers) i(varbiter_legs) i(varbiter_chains) i(varbiter_sampler) i(varbiter_bias)
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
