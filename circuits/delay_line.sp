.subckt delay_line line twin ck000 ck360 p045 p090 p135 p180 p225 p270 p315 p360 lb000 lb360 ab000 ab045 ab360 sclk mref word1 word2 word3 word4 word5 word6 word7 word8 vbp vbn band0 band1 band2 vdd_arbiter_buffers vdd vss

* front dummy, eight cells, end dummy
xd000 line ck000 vbp vbn band0 band1 band2 vdd vss delay_cell
xc045 ck000 ck045 vbp vbn band0 band1 band2 vdd vss delay_cell
xc090 ck045 ck090 vbp vbn band0 band1 band2 vdd vss delay_cell
xc135 ck090 ck135 vbp vbn band0 band1 band2 vdd vss delay_cell
xc180 ck135 ck180 vbp vbn band0 band1 band2 vdd vss delay_cell
xc225 ck180 ck225 vbp vbn band0 band1 band2 vdd vss delay_cell
xc270 ck225 ck270 vbp vbn band0 band1 band2 vdd vss delay_cell
xc315 ck270 ck315 vbp vbn band0 band1 band2 vdd vss delay_cell
xc360 ck315 ck360 vbp vbn band0 band1 band2 vdd vss delay_cell
xd405 ck360 ck405 vbp vbn band0 band1 band2 vdd vss delay_cell

* phase buffers, dummies at the ends
xp000 ck000 pd000 vdd vss phase_buffer
xp045 ck045 p045 vdd vss phase_buffer
xp090 ck090 p090 vdd vss phase_buffer
xp135 ck135 p135 vdd vss phase_buffer
xp180 ck180 p180 vdd vss phase_buffer
xp225 ck225 p225 vdd vss phase_buffer
xp270 ck270 p270 vdd vss phase_buffer
xp315 ck315 p315 vdd vss phase_buffer
xp360 ck360 p360 vdd vss phase_buffer
xp405 ck405 pd405 vdd vss phase_buffer
Cs000 pd000 vss {10f*cscale}
Cs405 pd405 vss {10f*cscale}

* loop buffers, dummies where unused
xl000 ck000 lb000 vdd vss phase_buffer
xl045 ck045 ld045 vdd vss phase_buffer
xl090 ck090 ld090 vdd vss phase_buffer
xl135 ck135 ld135 vdd vss phase_buffer
xl180 ck180 ld180 vdd vss phase_buffer
xl225 ck225 ld225 vdd vss phase_buffer
xl270 ck270 ld270 vdd vss phase_buffer
xl315 ck315 ld315 vdd vss phase_buffer
xl360 ck360 lb360 vdd vss phase_buffer
xl405 ck405 ld405 vdd vss phase_buffer

* arbiter buffers, dummies where unused, each dummy loaded as the arbiter's source legs
* an input stage alone in place of a dummy saved 0.33 mW at tt but cost the self-test 0.5 ps of margin at ss_hot
xa000 ck000 ab000 vdd_arbiter_buffers vss arbiter_buffer
xa045 ck045 ab045 vdd_arbiter_buffers vss arbiter_buffer
xa090 ck090 ad090 vdd_arbiter_buffers vss arbiter_buffer
xa135 ck135 ad135 vdd_arbiter_buffers vss arbiter_buffer
xa180 ck180 ad180 vdd_arbiter_buffers vss arbiter_buffer
xa225 ck225 ad225 vdd_arbiter_buffers vss arbiter_buffer
xa270 ck270 ad270 vdd_arbiter_buffers vss arbiter_buffer
xa315 ck315 ad315 vdd_arbiter_buffers vss arbiter_buffer
xa360 ck360 ab360 vdd_arbiter_buffers vss arbiter_buffer
xa405 ck405 ad405 vdd_arbiter_buffers vss arbiter_buffer
Ca090 ad090 vss {16f*cscale}
Ca135 ad135 vss {16f*cscale}
Ca180 ad180 vss {16f*cscale}
Ca225 ad225 vss {16f*cscale}
Ca270 ad270 vss {16f*cscale}
Ca315 ad315 vss {16f*cscale}
Ca405 ad405 vss {16f*cscale}

* self-test samplers, dummies at the ends
xs000 sclk ck000 mref sd000 vdd vss saff
xs045 sclk ck045 mref word1 vdd vss saff
xs090 sclk ck090 mref word2 vdd vss saff
xs135 sclk ck135 mref word3 vdd vss saff
xs180 sclk ck180 mref word4 vdd vss saff
xs225 sclk ck225 mref word5 vdd vss saff
xs270 sclk ck270 mref word6 vdd vss saff
xs315 sclk ck315 mref word7 vdd vss saff
xs360 sclk ck360 mref word8 vdd vss saff
xs405 sclk ck405 mref sd405 vdd vss saff

* twin path, loaded as the front dummy, gives the sampling clock
xtwin twin tw000 vbp vbn band0 band1 band2 vdd vss delay_cell
xhalf tw000 sclk vbp vbn band0 band1 band2 vdd vss half_cell
xtp tw000 tpd vdd vss phase_buffer
Cts tpd vss {10f*cscale}
xtl tw000 tld vdd vss phase_buffer
xta tw000 tad vdd_arbiter_buffers vss arbiter_buffer
Cta tad vss {16f*cscale}
xts sclk tw000 mref tsd vdd vss saff

Cw_ck045 ck045 vss {wire*cscale}
Cw_ck090 ck090 vss {wire*cscale}
Cw_ck135 ck135 vss {wire*cscale}
Cw_ck180 ck180 vss {wire*cscale}
Cw_ck225 ck225 vss {wire*cscale}
Cw_ck270 ck270 vss {wire*cscale}
Cw_ck315 ck315 vss {wire*cscale}
Cw_ld045 ld045 vss {wire*cscale}
Cw_ld090 ld090 vss {wire*cscale}
Cw_ld135 ld135 vss {wire*cscale}
Cw_ld225 ld225 vss {wire*cscale}
Cw_ld270 ld270 vss {wire*cscale}
Cw_ld315 ld315 vss {wire*cscale}
Cw_pd000 pd000 vss {wire*cscale}
Cw_sd000 sd000 vss {wire*cscale}
Cw_pd405 pd405 vss {wire*cscale}
Cw_sd405 sd405 vss {wire*cscale}
Cw_ck405 ck405 vss {wire*cscale}
Cw_ld180 ld180 vss {wire*cscale}
Cw_ld405 ld405 vss {wire*cscale}
Cw_tw000 tw000 vss {wire*cscale}
Cw_tpd tpd vss {wire*cscale}
Cw_tld tld vss {wire*cscale}
Cw_tsd tsd vss {wire*cscale}
Cw_ad090 ad090 vss {wire*cscale}
Cw_ad135 ad135 vss {wire*cscale}
Cw_ad180 ad180 vss {wire*cscale}
Cw_ad225 ad225 vss {wire*cscale}
Cw_ad270 ad270 vss {wire*cscale}
Cw_ad315 ad315 vss {wire*cscale}
Cw_ad405 ad405 vss {wire*cscale}
Cw_tad tad vss {wire*cscale}
.ends delay_line
