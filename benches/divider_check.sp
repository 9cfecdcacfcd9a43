* divider check, tt, 2 GHz
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../circuits/divider.sp
.include ../circuits/phase_buffer.sp
.temp 25
.param vdd=0.7 cscale=1 rscale=1 wire=0.15f mismatch=0
.option seed=1

* block supply ramps from zero with the clock already running
Vdd vdd 0 PWL(0 0 100p 0 200p 0.7)
Vdrive drive 0 0.7
Vss vss 0 0

* clk through the phase buffer
Vclk clk_source 0 PULSE(0 0.7 100p 15p 15p 235p 500p)
Xclk clk_source clk drive 0 phase_buffer

* data changes 75 ps after each falling clk edge, inverted by the drivers
Vword1 word1_source 0 PULSE(0.7 0 417.5p 15p 15p 485p 1000p)
Vword2 word2_source 0 PWL(0 0.7 417.5p 0.7 432.5p 0 917.5p 0 932.5p 0.7 1417.5p 0.7 1432.5p 0 r=0)
Vlate late_source 0 PWL(0 0 917.5p 0 932.5p 0.7 1417.5p 0.7 1432.5p 0 2417.5p 0 2432.5p 0.7 3417.5p 0.7 3432.5p 0 r=0)
Xword1 word1_source word1 drive 0 driver
Xword2 word2_source word2 drive 0 driver
Xlate late_source late drive 0 driver
.subckt driver in out vdd vss
Nn out in vss vss nmos_lvt nfin=3
Np out in vdd vdd pmos_lvt nfin=3
.ends driver

* static words, odd high and even low
Vhigh high 0 0.7
Xdiv clk clk4 word1 word2 0 high 0 high 0 high late word1_r word2_r word3_r word4_r word5_r word6_r word7_r word8_r late_r vdd vss divider

* controller clock and output loads
Cclk4 clk4 0 2.3f
Cword1 word1_r 0 1f
Cword2 word2_r 0 1f
Cword3 word3_r 0 1f
Cword4 word4_r 0 1f
Cword5 word5_r 0 1f
Cword6 word6_r 0 1f
Cword7 word7_r 0 1f
Cword8 word8_r 0 1f
Clate late_r 0 1f

.tran 0.5p 12.1n 0 0.5p
.option method=trap maxord=2

* clk4 period and high time after start-up
.measure tran clk4_period trig v(clk4) val=0.35 rise=3 targ v(clk4) val=0.35 rise=4
.measure tran clk4_high trig v(clk4) val=0.35 rise=3 targ v(clk4) val=0.35 fall=3

* each output just before the next capture must equal its input at the capture
.measure tran word1_in3 find v(word1) when v(clk4)=0.35 fall=3
.measure tran word1_out3 find v(word1_r) when v(clk4)=0.35 fall=4
.measure tran word2_in3 find v(word2) when v(clk4)=0.35 fall=3
.measure tran word2_out3 find v(word2_r) when v(clk4)=0.35 fall=4
.measure tran word2_in4 find v(word2) when v(clk4)=0.35 fall=4
.measure tran word2_out4 find v(word2_r) when v(clk4)=0.35 fall=5
.measure tran late_in3 find v(late) when v(clk4)=0.35 fall=3
.measure tran late_out3 find v(late_r) when v(clk4)=0.35 fall=4
.measure tran late_in4 find v(late) when v(clk4)=0.35 fall=4
.measure tran late_out4 find v(late_r) when v(clk4)=0.35 fall=5
.measure tran late_in5 find v(late) when v(clk4)=0.35 fall=5
.measure tran late_out5 find v(late_r) when v(clk4)=0.35 fall=6
.measure tran word3_out find v(word3_r) at=11.5n
.measure tran word4_out find v(word4_r) at=11.5n

* block supply only, drivers on their own source
.measure tran supply_current avg i(Vdd) from=4.1n to=12.1n
.measure tran power param='-supply_current*0.7'

.end
