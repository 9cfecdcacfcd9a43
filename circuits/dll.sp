.subckt dll ref start band0 band1 band2 icode0 icode1 icode2 wsel0 wsel1 band_test p045 p090 p135 p180 p225 p270 p315 p360 clk4 word1_r word2_r word3_r word4_r word5_r word6_r word7_r word8_r late_r ready vctrl vdd vss

* input and line
xpre ref line twin vdd vss preamp
xline line ck000 ck360 ck405 p045 p090 p135 p180 p225 p270 p315 p360 lb000 lb180 lb360 lb405 sclk mref word1 word2 word3 word4 word5 word6 word7 word8 vbp vbn band0 band1 band2 vdd vss delay_line

* twin path, loaded as the front dummy
xtwin twin tw000 vbp vbn band0 band1 band2 vdd vss delay_cell
xhalf tw000 sclk vbp vbn band0 band1 band2 vdd vss half_cell
xtp tw000 tpd vdd vss phase_buffer
Cts tpd vss {10f*cscale}
xtl tw000 tld vdd vss phase_buffer
xts sclk tw000 mref tsd vdd vss saff
xmid mref vdd vss midrail

* bias and loop
xbias vctrl vbp vbn pump_p pump_n vdd vss bias
xvtop vt vdd vss vtop
xpfd lb000 lb360 start ready up upb dn dnb vdd vss pfd
xcp up upb dn dnb icode0 icode1 icode2 ready vctrl vt pump_p pump_n vdd vss charge_pump
Cloop vctrl vss {1p*cscale}

* lock check and retiming
xarb lb000 lb360 lb405 band_test wsel0 wsel1 vbp vbn late vdd vss arbiter
xdiv lb180 clk4 word1 word2 word3 word4 word5 word6 word7 word8 late word1_r word2_r word3_r word4_r word5_r word6_r word7_r word8_r late_r vdd vss divider

Cw_line line vss {wire*cscale}
Cw_twin twin vss {wire*cscale}
Cw_ck000 ck000 vss {wire*cscale}
Cw_ck360 ck360 vss {wire*cscale}
Cw_ck405 ck405 vss {wire*cscale}
Cw_tw000 tw000 vss {wire*cscale}
Cw_tpd tpd vss {wire*cscale}
Cw_tld tld vss {wire*cscale}
Cw_tsd tsd vss {wire*cscale}
Cw_sclk sclk vss {wire*cscale}
Cw_mref mref vss {wire*cscale}
Cw_lb000 lb000 vss {wire*cscale}
Cw_lb180 lb180 vss {wire*cscale}
Cw_lb360 lb360 vss {wire*cscale}
Cw_lb405 lb405 vss {wire*cscale}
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
