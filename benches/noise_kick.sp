delay cell sensitivity to charge kicks
* include.sp sets the corner, the circuits, vlock, period, the band bits, stop, the kick charge, width and
* times, and the step of the cells' vbn and vbp with its times and rise
.include include.sp
.csparam wire_used={wire}
.param peak={charge/width}

vsupply vdd 0 {vdd}
vcontrol vctrl 0 {vlock}
vb0 b0 0 {band0*vdd}
vb1 b1 0 {band1*vdd}
vb2 b2 0 {band2*vdd}
xbias vctrl vbp vbn pump_p pump_n vdd 0 bias

* the cells' starving gates step up for one cycle each, vbn first, then vbp; the bias nodes answer the charge
* that the step draws, so the gate voltages are recorded with the edges
* trap stalls on a bare source between the bias capacitors and the gates, so each has 10 ohm in series
vstep_n vbn_step vbn pwl(0 0 {nstart} 0 {nstart+rise} {step} {nstop} {step} {nstop+rise} 0)
vstep_p vbp_step vbp pwl(0 0 {pstart} 0 {pstart+rise} {step} {pstop} {step} {pstop+rise} 0)
rstep_n vbn_step vbn_line 10
rstep_p vbp_step vbp_line 10

* reference, kit inverter, preamp and front cell give the line's own input edge
vsource source 0 pulse(0 {vdd} 50p 15p 15p {period/2-15p} {period})
xdrive 0 vdd source ref INVx2_ASAP7_75t_R
xpre ref line twin vdd 0 preamp
xfront line n0 vbp_line vbn_line b0 b1 b2 vdd 0 delay_cell

* measured cells a and b, a spacer, measured cells c and d, and the load of d
xa n0 n1 vbp_line vbn_line b0 b1 b2 vdd 0 delay_cell
xb n1 n2 vbp_line vbn_line b0 b1 b2 vdd 0 delay_cell
xs n2 n3 vbp_line vbn_line b0 b1 b2 vdd 0 delay_cell
xc n3 n4 vbp_line vbn_line b0 b1 b2 vdd 0 delay_cell
xd n4 n5 vbp_line vbn_line b0 b1 b2 vdd 0 delay_cell
xe n5 n6 vbp_line vbn_line b0 b1 b2 vdd 0 delay_cell

* tap loads; the sampler flop's one-fin input is left out
xp1 n1 p1 vdd 0 phase_buffer
xl1 n1 l1 vdd 0 phase_buffer
xp2 n2 p2 vdd 0 phase_buffer
xl2 n2 l2 vdd 0 phase_buffer
xp3 n3 p3 vdd 0 phase_buffer
xl3 n3 l3 vdd 0 phase_buffer
xp4 n4 p4 vdd 0 phase_buffer
xl4 n4 l4 vdd 0 phase_buffer
xp5 n5 p5 vdd 0 phase_buffer
xl5 n5 l5 vdd 0 phase_buffer
Cs1 p1 0 {10f*cscale}
Cs2 p2 0 {10f*cscale}
Cs3 p3 0 {10f*cscale}
Cs4 p4 0 {10f*cscale}
Cs5 p5 0 {10f*cscale}
xab1 n1 ab1 vdd 0 arbiter_buffer
xab2 n2 ab2 vdd 0 arbiter_buffer
xab3 n3 ab3 vdd 0 arbiter_buffer
xab4 n4 ab4 vdd 0 arbiter_buffer
xab5 n5 ab5 vdd 0 arbiter_buffer
Cab1 ab1 0 {16f*cscale}
Cab2 ab2 0 {16f*cscale}
Cab3 ab3 0 {16f*cscale}
Cab4 ab4 0 {16f*cscale}
Cab5 ab5 0 {16f*cscale}

* kicks into the first stage of cells a and c in even cycles and into the outputs of b and d in odd ones;
* a kick on an output also hits the next cell, so the spacer and e take those and are never measured
Ikick_a 0 xa.mid pwl(0 0 {ka1-width} 0 {ka1} {peak} {ka1+width} 0 {ka2-width} 0 {ka2} {peak} {ka2+width} 0
+ {ka3-width} 0 {ka3} {peak} {ka3+width} 0 {ka4-width} 0 {ka4} {peak} {ka4+width} 0
+ {ka5-width} 0 {ka5} {peak} {ka5+width} 0 {ka6-width} 0 {ka6} {peak} {ka6+width} 0
+ {ka7-width} 0 {ka7} {peak} {ka7+width} 0 {ka8-width} 0 {ka8} {peak} {ka8+width} 0
+ {ka9-width} 0 {ka9} {peak} {ka9+width} 0 {ka10-width} 0 {ka10} {peak} {ka10+width} 0)
Ikick_b 0 n2 pwl(0 0 {kb1-width} 0 {kb1} {peak} {kb1+width} 0 {kb2-width} 0 {kb2} {peak} {kb2+width} 0
+ {kb3-width} 0 {kb3} {peak} {kb3+width} 0 {kb4-width} 0 {kb4} {peak} {kb4+width} 0
+ {kb5-width} 0 {kb5} {peak} {kb5+width} 0 {kb6-width} 0 {kb6} {peak} {kb6+width} 0
+ {kb7-width} 0 {kb7} {peak} {kb7+width} 0 {kb8-width} 0 {kb8} {peak} {kb8+width} 0
+ {kb9-width} 0 {kb9} {peak} {kb9+width} 0 {kb10-width} 0 {kb10} {peak} {kb10+width} 0)
Ikick_c 0 xc.mid pwl(0 0 {kc1-width} 0 {kc1} {peak} {kc1+width} 0 {kc2-width} 0 {kc2} {peak} {kc2+width} 0
+ {kc3-width} 0 {kc3} {peak} {kc3+width} 0 {kc4-width} 0 {kc4} {peak} {kc4+width} 0
+ {kc5-width} 0 {kc5} {peak} {kc5+width} 0 {kc6-width} 0 {kc6} {peak} {kc6+width} 0
+ {kc7-width} 0 {kc7} {peak} {kc7+width} 0 {kc8-width} 0 {kc8} {peak} {kc8+width} 0
+ {kc9-width} 0 {kc9} {peak} {kc9+width} 0 {kc10-width} 0 {kc10} {peak} {kc10+width} 0)
Ikick_d 0 n5 pwl(0 0 {kd1-width} 0 {kd1} {peak} {kd1+width} 0 {kd2-width} 0 {kd2} {peak} {kd2+width} 0
+ {kd3-width} 0 {kd3} {peak} {kd3+width} 0 {kd4-width} 0 {kd4} {peak} {kd4+width} 0
+ {kd5-width} 0 {kd5} {peak} {kd5+width} 0 {kd6-width} 0 {kd6} {peak} {kd6+width} 0
+ {kd7-width} 0 {kd7} {peak} {kd7+width} 0 {kd8-width} 0 {kd8} {peak} {kd8+width} 0
+ {kd9-width} 0 {kd9} {peak} {kd9+width} 0 {kd10-width} 0 {kd10} {peak} {kd10+width} 0)

* 1 ps steps: the line stalls at coarser steps at some vctrl; the kicks add their own breakpoints
* the chain has no operating point at ff_cold, so every run powers up and settles before the first kick
.options method=trap reltol=1e-4
.tran 1p {stop} 0 1p uic
.control
set wr_vecnames
set wr_singlescale
run
rusage all
wrdata noise_kick.txt v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(xa.mid) v(vbn_line) v(vbp_line)
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
