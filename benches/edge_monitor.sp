edge monitor and divider from a reference that runs, stops and restarts

.include include.sp
.csparam wire_used={wire}

* supply rises with the reference already running, so the divider powers up without a reset.
* it comes through half an ohm of grid, because a stiff source collapsed the step where the nine data
* inverters switch together (tt, ff_cold, with the diffusion loads)
vsupply supply 0 pwl(0 0 200p {vdd})
Rsupply supply vdd 0.5

* reference, clear and data sources are written into include.sp, since ngspice's periodic pulse loses its time
* step after a few dozen periods
xdrive 0 vdd src ref INVx2_ASAP7_75t_R

* preamp with each output loaded as in the top, and the controller clock.
* the dummy cells run at full current in band 0, so their delay is the shortest a cell can have
xpre ref line twin vdd 0 preamp
xdummy_line line dummy_line 0 vdd 0 0 0 vdd 0 delay_cell
xdummy_twin twin dummy_twin 0 vdd 0 0 0 vdd 0 delay_cell
xdlin line dlin vdd 0 phase_buffer
xdclk twin dclk vdd 0 phase_buffer

* clear from the controller, once after power-up and once after the restart
xclear 0 vdd clear_src clear INVx2_ASAP7_75t_R

* word and late, each toggling at most once a reference cycle
xw1 0 vdd d1 word1 INVx2_ASAP7_75t_R
xw2 0 vdd d2 word2 INVx2_ASAP7_75t_R
xw3 0 vdd d3 word3 INVx2_ASAP7_75t_R
xw4 0 vdd d4 word4 INVx2_ASAP7_75t_R
xw5 0 vdd d5 word5 INVx2_ASAP7_75t_R
xw6 0 vdd d6 word6 INVx2_ASAP7_75t_R
xw7 0 vdd d7 word7 INVx2_ASAP7_75t_R
xw8 0 vdd d8 word8 INVx2_ASAP7_75t_R
xlate 0 vdd d9 late INVx2_ASAP7_75t_R

* blocks under test
xdiv dclk clk4 word1 word2 word3 word4 word5 word6 word7 word8 late word1_r word2_r word3_r word4_r word5_r word6_r word7_r word8_r late_r vdd 0 divider
xmon dclk clear missing vdd 0 edge_monitor

* controller inputs: clock buffer, synchroniser and lock gate, retiming registers
xclk4_load 0 vdd clk4 clk4_in INVx2_ASAP7_75t_R
xsync 0 vdd missing missing_sync INVx2_ASAP7_75t_R
xgate 0 vdd missing missing_gate INVx2_ASAP7_75t_R
xr1 0 vdd word1_r r1 INVx2_ASAP7_75t_R
xr2 0 vdd word2_r r2 INVx2_ASAP7_75t_R
xr3 0 vdd word3_r r3 INVx2_ASAP7_75t_R
xr4 0 vdd word4_r r4 INVx2_ASAP7_75t_R
xr5 0 vdd word5_r r5 INVx2_ASAP7_75t_R
xr6 0 vdd word6_r r6 INVx2_ASAP7_75t_R
xr7 0 vdd word7_r r7 INVx2_ASAP7_75t_R
xr8 0 vdd word8_r r8 INVx2_ASAP7_75t_R
xr9 0 vdd late_r r9 INVx2_ASAP7_75t_R

.csparam finish={finish}

* the supply starts at zero, so the run starts from zero on every node.
* trtol=1 and abstol=1e-9 because at the defaults the step collapses on the kit inverter's drain, whose
* extracted resistors of a few tens of milliohm leave nodes with no capacitance (ss_hot, ff_cold)
.options method=trap reltol=1e-4 trtol=1 abstol=1e-9
.control
set wr_vecnames
set wr_singlescale
tran 1p $&finish 0 2p uic
* a 1 ps grid, since the solver's own steps can come closer than the printed digits
linearize
wrdata edge_monitor.txt v(line) v(dummy_line) v(dclk) v(clk4) v(clear) v(missing) v(xmon.ramp_low) v(xmon.ramp_high) v(word1) v(word2) v(word3) v(word4) v(word5) v(word6) v(word7) v(word8) v(late) v(word1_r) v(word2_r) v(word3_r) v(word4_r) v(word5_r) v(word6_r) v(word7_r) v(word8_r) v(late_r)
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
