.subckt dll ref start band0 band1 band2 icode0 icode1 icode2 icode3 wsel0 wsel1 mode0 mode1 kcode0 kcode1 step0 step1 step2 step3 step4 step5 offset0 offset1 offset2 offset3 offset4 clear p045 p090 p135 p180 p225 p270 p315 p360 clk4 word1_r word2_r word3_r word4_r word5_r word6_r word7_r word8_r late_r missing ready vctrl vdd_arbiter_buffers vdd_arbiter_legs vdd_arbiter_chains vdd_arbiter_sampler vdd_arbiter_bias vdd vss

* input, line and twin path
xpre ref line twin vdd vss preamp
xline line twin ck000 ck360 p045 p090 p135 p180 p225 p270 p315 p360 lb000 lb360 ab000 ab045 ab360 sclk mref word1 word2 word3 word4 word5 word6 word7 word8 vbp vbn band0 band1 band2 vdd_arbiter_buffers vdd vss delay_line
xmid mref vdd vss midrail

* bias and loop
xbias vctrl vbp vbn pump_p pump_n vdd vss bias
xvtop vt vdd vss vtop
xpfd lb000 lb360 start ready up upb dn dnb vdd vss pfd
xcp up upb dn dnb icode0 icode1 icode2 icode3 ready vctrl vt pump_p pump_n vdd vss charge_pump
Cloop vctrl vss {1p*cscale}

* lock check on the taps through the arbiter's own buffers
* the arbiter's groups and its tap buffers have their own supply pins so that their power can be measured; all
* are vdd in the product
xarb ab000 ab360 ab045 wsel0 wsel1 mode0 mode1 kcode0 kcode1 step0 step1 step2 step3 step4 step5 offset0 offset1 offset2 offset3 offset4 vbp vbn late vdd_arbiter_legs vdd_arbiter_chains vdd_arbiter_sampler vdd_arbiter_bias vss arbiter

* controller clock from the preamp, so it runs whenever the reference does; line gets the same load as twin
xdclk twin dclk vdd vss phase_buffer
xdlin line dlin vdd vss phase_buffer
xdiv dclk clk4 word1 word2 word3 word4 word5 word6 word7 word8 late word1_r word2_r word3_r word4_r word5_r word6_r word7_r word8_r late_r vdd vss divider
xmon dclk clear missing vdd vss edge_monitor

Cw_line line vss {wire*cscale}
Cw_twin twin vss {wire*cscale}
Cw_ck000 ck000 vss {wire*cscale}
Cw_ck360 ck360 vss {wire*cscale}
Cw_sclk sclk vss {wire*cscale}
Cw_mref mref vss {wire*cscale}
Cw_lb000 lb000 vss {wire*cscale}
Cw_lb360 lb360 vss {wire*cscale}
Cw_ab000 ab000 vss {wire*cscale}
Cw_ab045 ab045 vss {wire*cscale}
Cw_ab360 ab360 vss {wire*cscale}
Cw_dclk dclk vss {wire*cscale}
Cw_dlin dlin vss {wire*cscale}
Cw_vbp vbp vss {wire*cscale}
Cw_vbn vbn vss {wire*cscale}
Cw_pump_p pump_p vss {wire*cscale}
Cw_pump_n pump_n vss {wire*cscale}
Cw_vt vt vss {wire*cscale}
Cw_up up vss {wire*cscale}
Cw_upb upb vss {wire*cscale}
Cw_dn dn vss {wire*cscale}
Cw_dnb dnb vss {wire*cscale}
Cw_late late vss {wire*cscale}
Cw_word1 word1 vss {wire*cscale}
Cw_word2 word2 vss {wire*cscale}
Cw_word3 word3 vss {wire*cscale}
Cw_word4 word4 vss {wire*cscale}
Cw_word5 word5 vss {wire*cscale}
Cw_word6 word6 vss {wire*cscale}
Cw_word7 word7 vss {wire*cscale}
Cw_word8 word8 vss {wire*cscale}
.ends dll
