delay cell and bias noise at the lock point
* include.sp sets the corner, the circuits, vlock, the band bits and the cell delay's sensitivities to vbn and
* vbp (vbn_sense, vbp_sense, s/V) from the kick bench
.include include.sp
.csparam wire_used={wire}

vsupply vdd 0 {vdd}
vcontrol vctrl 0 dc {vlock} ac 1
vb0 b0 0 {band0*vdd}
vb1 b1 0 {band1*vdd}
vb2 b2 0 {band2*vdd}
vlow low 0 0
vhigh high 0 {vdd}
xbias vctrl vbp vbn pump_p pump_n vdd 0 bias

* the rest of the line on vbp and vbn: ten cells, the twin cell and the half cell
xl01 low l01 vbp vbn b0 b1 b2 vdd 0 delay_cell
xl02 low l02 vbp vbn b0 b1 b2 vdd 0 delay_cell
xl03 low l03 vbp vbn b0 b1 b2 vdd 0 delay_cell
xl04 low l04 vbp vbn b0 b1 b2 vdd 0 delay_cell
xl05 low l05 vbp vbn b0 b1 b2 vdd 0 delay_cell
xl06 low l06 vbp vbn b0 b1 b2 vdd 0 delay_cell
xl07 low l07 vbp vbn b0 b1 b2 vdd 0 delay_cell
xl08 low l08 vbp vbn b0 b1 b2 vdd 0 delay_cell
xl09 low l09 vbp vbn b0 b1 b2 vdd 0 delay_cell
xl10 low l10 vbp vbn b0 b1 b2 vdd 0 delay_cell
xl11 low l11 vbp vbn b0 b1 b2 vdd 0 delay_cell
xl12 low l12 vbp vbn b0 b1 b2 vdd 0 half_cell

* a top-level source reaches a cell's inner node by its dotted name (xfirst.mid)
* first stage halfway through the falling edge of its output: input high, output held at mid-rail
vgate_first vbn_first vbn dc 0 ac 1
xfirst high first_out vbp vbn_first b0 b1 b2 vdd 0 delay_cell
vfirst xfirst.mid 0 {vdd/2}

* second stage halfway through its rising edge: its input held low, its output held at mid-rail
vgate_second vbp_second vbp dc 0 ac 1
xsecond high second_out vbp_second vbn b0 b1 b2 vdd 0 delay_cell
vsecond_in xsecond.mid 0 0
vsecond second_out 0 {vdd/2}

* probes: the currents the stages drive into the held nodes, and the delay that vbn and vbp move
hfirst first_current 0 vfirst 1
hsecond second_current 0 vsecond 1
bdelay bias_delay 0 v={vbn_sense}*v(vbn)+{vbp_sense}*v(vbp)

* gmin stepping warns of a singular matrix at the idle starving devices at ff_cold, so the operating point
* goes straight to source stepping
.options gminsteps=0
.control
op
print i(vfirst) i(vsecond) v(vbp) v(vbn)
set wr_vecnames
set wr_singlescale
* each stage's noise, referred to its own starving gate by the input source
noise v(first_current) vgate_first dec 10 1k 20g 1
setplot noise1
wrdata noise_first.txt all
noise v(second_current) vgate_second dec 10 1k 20g 1
setplot noise3
wrdata noise_second.txt all
noise v(bias_delay) vcontrol dec 10 1k 20g 1
setplot noise5
wrdata noise_bias.txt all
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
