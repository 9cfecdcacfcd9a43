vibra-phase datasheet
=====================

vibra-phase delivers eight phases of a 1.8 to 2.2 GHz reference, T/8 apart, to the samplers of an eight-way
interleaved ADC. The reference passes a preamp and a front dummy cell, where it becomes ck000, and then eight
current-starved delay cells. A start-controlled phase-frequency detector compares ck360 with ck000, and a
current-steering charge pump sets vctrl on a 1 pF capacitor until the eight cells delay exactly one period.
While start is low the pump's preset switch holds vctrl at vpre, where the band that the search released is
shorter than the period, so the first comparison after start can only lengthen the line and the loop cannot
settle on a harmonic ("A Novel Start-Controlled Phase/Frequency Detector for Multiphase-Output Delay-Locked
Loops", Section III). The controller runs at the reference divided by 4. Every figure here names the run that
made it and whether it comes from the schematic (transistors, no layout) or from the loop model.

Operating conditions
--------------------

============  ==================================================
Kit           ASAP7, BSIM-CMG through OSDI
Supply        0.70 V, 0.665 to 0.735 V
Temperature   -40 to 125 C
Reference     1.8 to 2.2 GHz, duty 47 to 53%, driven by the kit's INVx2 from a 15 ps edge
Load          10 fF on each phase buffer output
Passives      ideal, 20% spread with the corner (cscale, rscale)
Wire          0.15 fF on every internal net, 0.3 fF in the doubled-load study
Diffusion     source and drain of every device, 2.21e-16 m2 and 81 nm of perimeter a fin
============  ==================================================

======== ======= ====== ===== ===============
Corner   Process vdd    temp  cscale, rscale
======== ======= ====== ===== ===============
tt       tt      0.70   25    1.0
ss_hot   ss      0.665  125   1.2
ff_cold  ff      0.735  -40   0.8
======== ======= ====== ===== ===============

The crossings (ss at -40 C, ff at 125 C and 0.665 V, each extreme corner with the other passive spread, and the
reference at 45 and 55% duty) are run outside the sign-off and reported under Crossings.

The kit's model cards have no junction section and its netlists give devices no junction areas, so every device of
the design carries source and drain diffusion through asej, adej, psej and pdej, scaled by nfin from one per-fin
figure (``circuits/diffusion.inc``), with the cards' default junction parameters. The figure is the diffusion of
one fin, 6.5 nm wide and 34 nm long between gates, an area of 2.21e-16 m2 and a perimeter of 81 nm. It is checked
against the kit's extracted inverters INVx2 and INVx8 (rvt), whose output network holds 0.046 and 0.189 fF to
ground and 0.146 and 0.559 fF to the input over 12 and 48 fins. Each extracted cell, a schematic copy of its
devices with the figure and the same copy without it are driven side by side from an ideal 10 ps input edge into
the same load capacitor, with no wire load, at tt, 0.7 V and 25 C. The average of the falling and rising delay is
compared, and the difference is that of the schematic copy against the extracted cell (``make diffusion`` at
56f9360, schematic against the kit's extraction).

=====  =======  ==============  ==============  =================  ==========
Cell   Load     Extracted (ps)  Schematic (ps)  No diffusion (ps)  Difference
=====  =======  ==============  ==============  =================  ==========
INVx2  1.44 fF  6.901           6.944           6.090              +0.62%
INVx2  5.76 fF  15.168          15.086          14.256             -0.54%
INVx8  1.44 fF  4.942           4.827           3.669              -2.32%
INVx8  5.76 fF  7.258           6.944           6.090              -4.33%
=====  =======  ==============  ==============  =================  ==========

With the figure the schematic INVx2 is within 0.62% of the extracted cell at both loads, against 6 to 12% fast
without it. The schematic INVx8 is 2.3 and 4.3% fast. Its gap grows with the load (0.12 ps at 1.44 fF, 0.31 ps at
5.76 fF), which points to the extracted resistance of its longer gate and output wiring rather than to the
diffusion, because a missing capacitance would add about the same delay at both loads. No junction figure stands
for that resistance.

The check runs at tt alone, since the kit's extraction has one corner (typical), so the spread of the default
junction parameters with process, supply and temperature is not compared at ss_hot or ff_cold. It sees only the
drain diffusion of rvt devices whose sources sit on the rails. The source figure, the lvt and slvt devices and the
internal nodes of stacked devices (the starved inverters, the TSPC flops and the pump's switches) take the same
per-fin figure unchecked. The input is ideal, so the load that a cell presents to its driver is not compared.

Ports
-----

================  =========  ================================================================================
Port              Direction  Description
================  =========  ================================================================================
ref               in         reference, full swing
start             in         low: detector held, vctrl preset to vpre; high: the loop runs from the next ck000
band0..band2      in         capacitor bank code, band 0 fastest
icode0..icode3    in         pump current, 5 + icode units
wsel0, wsel1      in         arbiter skew: wsel0 +1 stage, wsel1 -1 stage (T/(8K) once calibrated)
mode0, mode1      in         arbiter mode: 0 normal, 1 zero (ck000 on both inputs), 2 calibrate
kcode0, kcode1    in         arbiter stages compared with one cell in calibrate mode, K = 9 + kcode
step0..step5      in         arbiter stage trim, 32 at reset
offset0..offset4  in         arbiter offset trim, 16 at reset
clear             in         clears the missing-reference latch
p045..p360        out        the eight phases, each buffered for a 10 fF sampler
clk4              out        controller clock, reference divided by 4
word1_r..word8_r  out        self-test word (ck045 first), retimed on the falling edge of clk4
late_r            out        arbiter result, retimed on the falling edge of clk4
missing           out        set when the reference has stopped for 2 to 10 ns, held until clear
ready             out        start flop output
vctrl             inout      loop control voltage
vdd, vss          supply     0.70 V
================  =========  ================================================================================

Controller
----------

The controller (``rtl/controller.sv``) is clocked by clk4. word and late change half a clk4 cycle away from
its capturing edge, since the divider retimes them on the falling edge. missing is asynchronous, passes two
synchronising flops, and gates lock at the pin at once. Reset also clears the monitor's latch, which can power
up set.

The rising edge of the synchronised missing sets a flag that is cleared only on the edge that sends
clear_missing from the acknowledge step. A control write on the same edge therefore delays the acknowledge by a
cycle for each write but cannot drop it, and a restart then proceeds from preset. lost is set when missing
arrives in the monitor step, whatever is written on that edge.

=================  ======  =================================================================================
Step               Cycles  Action
=================  ======  =================================================================================
preset             4       start low, vctrl at vpre
band search        8 a     from band 0 upward at wsel -6 ps (4 cycles to settle, 4 samples, 2 late samples end
                   band    the search); late with the word 00000000 reads as early, because the arbiter
                           samples the level of ck360; band 0 late sets calib_fail
trim               1       icode from the trim entry of the band found
release            up to   start high; no confirm within 256 cycles sets calib_fail
                   256
confirm            32      16 words of 00001111 in a row and 14 of the last 16 window pairs inside set lock;
                           wsel alternates +6 and -6 ps each cycle, and a pair is inside with late low at +6
                           and high at -6
monitor                    4 wrong words in a row, 32 outside pairs in a row or missing set lost; with
                           auto_relock the sequence restarts from preset
=================  ======  =================================================================================

A cycle is four reference periods, 2 ns at 2 GHz. From reset the sequence takes 4 + 8 (b + 1) + 1 cycles to
release at band b, then the loop's pull-in and the 32 cycles of confirm; lock from reset is 133 to 222 ns over
the corners (model with the controller RTL, under the 1 us limit).

=========  =======  ======================================================================================
Register   Address  Fields
=========  =======  ======================================================================================
control    0        bit 0 enable, bit 1 auto_relock, bit 2 force_band, bit 3 force_icode, bit 4 restart
                    (clears itself); reset value 0x03
band       1        bits 2:0 band override, bits 6:4 band in use
icode      2        bits 3:0 icode override, bits 7:4 icode in use
status     3        bit 0 lock, bit 1 lost (write 1 to clear), bit 2 calib_fail, bit 3 busy
word       4        last retimed word
trim0..7   5..12    bits 3:0 icode for each band; reset values from ``rtl/trim.svh``
=========  =======  ======================================================================================

Overrides and trim writes take effect at the next trim step, that is after a restart.

Blocks
------

================ =====================================================================================
Block            Design
================ =====================================================================================
preamp           two equal two-inverter buffers, line and twin, 8 and 32 fins
delay_cell       two starved inverters, 120-fin slvt starving and 128-fin slvt switches, 28 and 22.4 fF on
                 the two nodes with a 16, 32 and 64 fF bank switched by slvt nmos
bias             64-fin reference on 2.7 kohm into its own diode, mirrored to vbn and vbp; stage current
                 15 times the reference
vtop             2.2 and 4.9 kohm divider, vpre = 0.69 vdd, with 1 pF
pfd              resettable TSPC start flop, two NAND-reset TSPC flops, three-inverter reset chain with an
                 early pull-off of the outputs, a dummy start flop on ck_fb; each switch pair driven make
                 before break, the steering switch on before and off after its dump partner
charge_pump      5 + icode degenerated rvt units each way (96 fins and 8 kohm a unit up, 24 fins and 16 kohm
                 down), switched at the drain; a matching amplifier with a 40 kohm and 0.1 pF zero and a
                 dump capacitor that follows the code holds the dump node near vctrl; 16-fin preset pmos
saff             StrongARM latch behind a one-fin input inverter, NAND latch
midrail          shorted copy of the saff input inverter
half_cell        one delay-cell stage with its bank and the next stage's load, 22 fF in place of the cell's
                 28 fF, then a 16/44-fin driver
arbiter          calibrated comparator (section Arbiter): source legs, an offset bank, two chains of twelve
                 stages on a trimmed copy of vbp, tap legs, a NOR restoring gate whose timer ends the sampler
                 clock, an aperture correction of 2 fF and a 40-fin gate load on the feedback side, and its
                 sampler on four midrail copies
arbiter_stage    starved inverter with a 16-fin starving device on the trimmed bias beside a 16-fin bypass,
                 3 fF on its node, a 16-fin restoring inverter; a 5 kohm and 10 fF filter on its bias
arbiter_leg      tri-state inverter, 32 fins a device
arbiter_buffer   the arbiter's input buffer on every tap, 64/64 then 48/48 lvt fins
arbiter_sample   r StrongARM latch behind a 4-fin input inverter, 8-fin pair, latch nodes buffered into a NOR latch
divider          two TSPC divide-by-2 stages on the falling edge of dclk, nine instances of the retime_flop
                 leaf (one TSPC flop) on the falling edge of clk4
retime_flop      one TSPC flop that retimes a word bit or late, with its internal nodes' wire loads
phase_buffer     two 24/24-fin lvt inverters
edge_monitor     two 260 kohm, 25 fF ramps reset by the rising and the falling edge, a NOR latch
================ =====================================================================================

Arbiter
-------

The arbiter compares ck360 with ck000 through a window of one stage on either side, and the controller calibrates
that stage against the locked line. Its three inputs come from the taps ck000, ck045 and ck360 through their own
buffers (arbiter_buffer, 64/64 then 48/48 fins), and every other tap carries a dummy of that buffer, so each tap
keeps the same load. Behind the buffers, two sources of legs select what each side sees, and each side runs through
a chain of twelve identical stages to its tap legs, a restoring gate and a StrongARM sampler.

A stage is a starved inverter and its restoring inverter. Its starving device sits on the trimmed bias vbs, and a
bypass device beside it gives the stage its full current when it is not selected. A starved stage and its own
full-current state differ by the stage's excess, and that excess is the window. A stage cannot itself be the window,
since a starved inverter and its restoring inverter take 7.3 ps at full current at tt (Design failures, "Arbiter
stage too slow to be the window"). vbs comes from a diode fed by unit legs on the line's vbp, 16 fixed and up to 63
by the step code, each steered into the diode or a dump diode, so the stages follow the line's current and a code
change does not disturb vbp. The offset trim is a bank of 10-fin varactor units on the feedback source node, whose
channel forms only when its line is low; the reference source carries the same bank held at code 9.

Ports
~~~~~

====================  =========  ==================================================================================
Port                  Direction  Description
====================  =========  ==================================================================================
ck_ref                in         ck000 through its arbiter buffer (ab000)
ck_fb                 in         ck360 through its arbiter buffer (ab360)
ck_cell               in         ck045 through its arbiter buffer (ab045)
wsel0, wsel1          in         in normal mode, stage 1 of the reference (wsel0, s = +1 stage) or of the feedback
                                 chain (wsel1, s = -1 stage) starved
mode0, mode1          in         mode (table below)
kcode0, kcode1        in         K = 9 + kcode stages starved in calibrate mode
step0 to step5        in         step trim, more current and a shorter stage as the code rises
offset0 to offset4    in         offset trim, more load on the feedback side as the code rises
vbp                   in         the line's pmos bias, which the step trim copies
vbn                   in         the line's nmos bias, not used
late                  out        1 when ck360 is later than ck000 by more than the selected skew
====================  =========  ==================================================================================

Modes
~~~~~

======  ======  ======================================================================================
mode1   mode0   Action
======  ======  ======================================================================================
0       0       normal: ck_ref against ck_fb, stage 1 of one side starved by wsel
0       1       zero: ck_ref on both sides, wsel 00; the offset trim is searched to the sampler's flip
1       0       calibrate: ck_ref through K starved stages against ck_cell through K full-current ones;
                the step trim is searched until they match, so one stage's excess is T/(8K)
======  ======  ======================================================================================

In calibrate mode the reference edge passes K starved stages, so the decision lands up to 350 ps after ck000 at
ss_hot; a code change always meets an edge in flight, and the first decision after it is not used.

Calibration
~~~~~~~~~~~

After the pull-in the offset trim is searched in zero mode, then the step trim in calibrate mode with K from the
reference-frequency register (K = 12, 10 and 9 at 1.8, 2.0 and 2.2 GHz, T/(8K) = 5.79, 6.25 and 6.31 ps), then the
arbiter returns to normal mode. Each search sets one bit at a time from the top and keeps it when most of four
results are early (a tie counts as late); a search that ends at either end of its trim is reported. In this
release the searches run in the arbiter bench on each chip's measured curves, not yet in the controller, so the
loop and model benches hold the arbiter at its reset codes (step 32, offset 16).

Results
~~~~~~~

The arbiter bench runs at 2.0 GHz in the band that the delay-line bench's search keeps, at the vctrl where one
loaded cell is T/8, with the line's bias free of mismatch, since the loop re-locks each chip. Per chip, one run gives
the zero-mode decisions over eight offset codes and the calibrate-mode timing at the nominal step code; the
controller's searches run on those curves, and one run at the codes found measures the window edges, each at the
skew of its edge (Design failures, "Arbiter edges read from zero skew"). The nominal chip's whole zero-mode and
step curves, and decision ramps at its codes, check the method. The figures below come from runs of the arbiter
bench by hand on the circuit of aa59059 (schematic, 20 seeds a corner); the stage at a code is the calibrate-mode
timing against zero mode divided by K.

========================================================  ===================  ====================  ===================
Figure                                                    tt                   ss_hot                ff_cold
========================================================  ===================  ====================  ===================
band kept at 2.0 GHz / vctrl (V)                          2 / 0.415            0 / 0.350             6 / 0.478
tap edge, 0 to vdd (ps)                                   75.5                 76.8                  73.7
offset trim step / range (ps)                             0.141 / 4.38         0.170 / 5.26          0.142 / 4.41
stage at step code 16 / 63 (ps), span                     8.87 / 3.42, 2.60:1  11.52 / 5.08, 2.27:1  5.78 / 2.44, 2.37:1
stage at the reset code 32 (ps)                           5.41                 7.49                  3.46
nominal chip: offset code, step code                      14, 27               16, 45                15, 14
nominal chip: window edges by decision ramps (ps)         +5.871 / -5.800      +6.001 / -5.615       +6.189 / -5.828
offset codes / step codes over 20 seeds                   11 to 24 / 24 to 35  13 to 27 / 42 to 53   12 to 24 / 11 to 19
offset sigma untrimmed / after the zero calibration (ps)  0.567 / 0.260        0.809 / 0.340         0.401 / 0.220
offset, worst of 20 seeds, untrimmed / after (ps)         1.183 / 0.590        1.484 / 0.996         0.991 / 0.438
stage after the step calibration, 20 seeds (ps)           5.29 to 5.88         5.63 to 6.07          5.55 to 6.22
T/(8K) with K = 10 (ps)                                   6.25                 6.25                  6.25
window edges, least and largest of 20 seeds (ps)          5.008 to 6.748       4.804 to 6.801        5.390 to 6.579
searches ended at a trim's end                            0                    0                     0
timing against decision ramps, nominal chip (ps)          0.127                0.129                 0.125
CPU (core-minutes)                                        24.1                 20.4                  28.4
========================================================  ===================  ====================  ===================


The offset row (at most 2 ps untrimmed) is met at every corner. In these runs the window is met at tt and ff_cold
and missed at ss_hot, where one seed's lower edge is 4.80 ps; in the sign-off run of a clean clone of c03c893, with
the same circuit, the edges are 4.99 to 6.76, 4.80 to 6.73 and 5.39 to 6.59 ps, so tt misses by 0.01 ps as well
(``signoff/pending``). Two causes remain. The stage in the window is
6 to 8% shorter than the calibrated mean of K stages at tt and ss_hot (the nominal chip's edges by decision ramps
are 5.80 to 6.00 ps against 6.25 ps), and the input buffers and source legs that zero mode cannot see leave an
offset sigma of 0.22 to 0.34 ps after the calibration, against the plan's 0.15 ps. The untrimmed sigma is 0.40 to
0.81 ps against the plan's 0.4 ps.

Arbiter at the ends of the range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 1.8 GHz (K = 12) the calibrated stage is 4.94 to 5.54 ps at tt and 5.08 to 5.51 ps at ss_hot against 5.79 ps,
and the lower window edges fall to 4.30 and 4.21 ps; at 2.2 GHz (K = 9) they are 4.89 ps at tt and 5.14 ps at
ff_cold. Two runs printed no figures. The ff_cold run at 1.8 GHz reached signoff's 45-minute limit in its
twentieth chip, having been paused beside the sign-off run; its first 19 chips gave edges of 4.94 to 6.44 ps and
offsets of 0.69 ps untrimmed and 0.42 ps after calibration. The ss_hot run at 2.2 GHz stopped in its twentieth
chip on a decision still unresolved 0.9 of a period after its clock (the bench waits that long for a slow
decision and fails one that stays unresolved); its first 19 chips gave edges of 4.70 to 6.91 ps and offsets of
1.89 and 1.07 ps.

.. include:: arbiter_grid.rst
   :start-line: 3

Results
-------

Every binding row at each corner is in the README's results table, and every printed figure in Bench figures
(``results.rst``) and the CPU time of each bench in ``cpu.rst``, all from the sign-off run of a clean clone of
d23e3e5 (``.ci/run``). Every figure is from the schematic (transistors, no layout) except the model bench's, which
come from the per-cycle loop model fitted at that corner from its own block runs, the logic bench's (controller RTL
in Icarus with the model) and the flow bench's (the routed controller). The margin table at 0.15 and 0.3 fF
(``margins.rst``) belongs to the design before every device carried its diffusion and was not regenerated.

Loop gain
---------

a = g I_cp K_d / C at the lock point, with I_cp the mean of up and down, g the pump's settled gain per comparison
and C the loop capacitor less the pump's motion response. The matching loop holds the dump node at vctrl, so a
vctrl step makes it move the dump capacitor by unbalancing the up current, and that current reaches vctrl while
up and dn overlap. A 10 mV step therefore draws charge at the three or four comparisons after it, 116, 159 and
91 fF in all at code 7 (tt, ss_hot, ff_cold, charge per volt of the step), against the 8 fF that the vctrl node
itself holds, and that share follows the code's units as the dump capacitor does. The model bench measures it with a fourth pump in its
charge deck whose vctrl steps, and the model takes it cycle by cycle. C is 0.84 to 0.95 pF at tt, 0.98 to
1.13 pF at ss_hot and 0.68 to 0.76 pF at ff_cold over the codes of the trim table, against the 1 pF capacitor
(1.2 and 0.8 pF at the extremes).

The bandwidth is the -3 dB point of the exact per-cycle response with the bias lag, in the band the controller's
search keeps and with the icode of the trim table (model bench fits in ``tests/cases``, which the sign-off run of
a clean clone of d23e3e5 reproduces). The bandwidth row itself is judged at every 10 MHz from 1.8 to 2.2 GHz:
37.2 to 51.1, 33.9 to 48.6 and 36.2 to 43.7 MHz at tt, ss_hot and ff_cold. The least and greatest are 37.2 MHz
at 1.95 GHz (band 3, icode 5) and 51.1 MHz at 1.96 GHz (band 2, icode 5) at tt, 33.9 MHz at 2.2 GHz and
48.6 MHz at 1.92 GHz (both band 0, icode 9) at ss_hot, and 36.2 MHz at 2.11 GHz (band 6, icode 1) and 43.7 MHz
at 2.12 GHz (band 5, icode 1) at ff_cold.

=========  ============================  ============================  ============================
Reference  tt                            ss_hot                        ff_cold
=========  ============================  ============================  ============================
1.8 GHz    band 3, icode 5, a 0.141,     band 1, icode 12, a 0.140,    band 7, icode 1, a 0.134,
           45.8 MHz                      46.8 MHz                      42.6 MHz
2.0 GHz    band 2, icode 5, a 0.136,     band 0, icode 9, a 0.121,     band 6, icode 1, a 0.117,
           49.1 MHz                      44.4 MHz                      40.8 MHz
2.2 GHz    band 2, icode 5, a 0.102,     band 0, icode 9, a 0.087,     band 5, icode 1, a 0.107,
           39.2 MHz                      33.9 MHz                      40.7 MHz
=========  ============================  ============================  ============================

The trim table (``rtl/trim.svh``, generated by ``python3 -m vibra.model --trim`` from the three corners' fits in
``tests/cases``, model bench runs of the present circuits) is 9, 12, 5, 5, 3, 1, 1, 1 for bands 0 to 7. Every
band's code is its own: band 4 serves no reference of 1.8 to 2.2 GHz at any corner, so its code is chosen over
1.4 to 2.8 GHz, where no single code holds every corner (28.1 to 61.9 MHz). The table was not checked at the
crossings, which were not rerun with the diffusion loads.

Jitter
------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter at ck360
is an estimate from simulated sensitivities and device noise, never a measured random jitter. The model bench
(``vibra/noise.py``) makes it at 2 GHz, in the band that the search keeps and at the lock point of the model's
fit, from three decks:

================  ==============================================================================================
Deck              What it gives
================  ==============================================================================================
``noise_kick``    four cells of a running line, two kicked by 0.5 fC on the first-stage node and two on the
                  output node, 20 instants a node (the impulse sensitivity of the delay), then 5 mV steps on
                  the cells' vbn and vbp (the delay's sensitivity to its starving gates)
``noise_cell``    .noise of each stage held at mid-rail, referred to its starving gate, and .noise from the bias
                  network (bias block and every cell on vbp and vbn) to the delay that vbn and vbp move
``noise_pump``    .noise of the pump's current into vctrl held at the lock point, with up and dn both on
================  ==============================================================================================

A stage's white current noise is weighted by the integral of its squared sensitivity, which takes the mid-rail
noise over the whole edge and so bounds that term from above. Flicker of the stages enters through the starving
gates. The noise of each of the eight line cells is high-passed by the loop, the front cell's moves ck000 and
every tap with it and reaches ck360 at every frequency, the bias moves all nine cells together, and the pump's
noise over the up and dn overlap enters as an error that the loop low-passes. The densities are integrated from
10 kHz to 1 GHz.

The estimate leaves out every block that is not in those three decks:

===================  ==================  ==================================================================
Block                In the estimate     Note
===================  ==================  ==================================================================
delay cells          yes                 eight line cells and the front cell
bias                 yes                 with the line's load on vbp and vbn
charge pump          yes                 with its share of the bias (pump_p, pump_n) and vtop
preamp               no                  its noise would reach ck360 as the front cell's does
loop buffers, pfd    no                  their noise would enter the loop as the pump's does
phase buffers        no                  the figure is at the tap ck360, not at p360
reference            no                  the figure is added jitter
===================  ==================  ==================================================================

The pump's noise is taken with its matching amplifier open. In the pump deck up and dn both steer into vctrl,
so neither dump switch conducts and the dump node rests on its 10 Mohm keeper. The amplifier's loop, which
closes through the dump node while both dump, then has no feedback, and the amplifier's own noise reaches the up
current through its converter without the loop around it. How the closed loop changes the pump term in lock is
not estimated.

The kit's model cards set no noise parameters, so flicker comes from the BSIM-CMG defaults. Because those
defaults are not a characterisation of the kit's devices, the bench also prints the estimate with every flicker
density (cell stages, bias and pump) multiplied by 10, 100 and 1000, from the same runs. At the defaults flicker
alone is about 0.04 ps and adds about 0.001 ps to the total.

=========  =============  ==============  ===============  ================
Corner     Defaults (ps)  10 times (ps)   100 times (ps)   1000 times (ps)
=========  =============  ==============  ===============  ================
tt         0.894          0.904           0.994            1.644
ss_hot     0.915          0.924           1.011            1.646
ff_cold    0.730          0.739           0.829            1.448
=========  =============  ==============  ===============  ================

The figures are from the model bench at tt, ss_hot and ff_cold in the sign-off run of a clean clone of d23e3e5
(model fitted to the schematic; figures
``jitter_ps``, ``jitter_flicker10_ps``, ``jitter_flicker100_ps`` and ``jitter_flicker1000_ps``). Integrated
from the spectra of those runs, the cells, bias and pump give 0.18, 0.68 and 0.55 ps at tt, 0.22, 0.63 and
0.63 ps at ss_hot and 0.14, 0.63 and 0.34 ps at ff_cold.

Loop at the ends of the range
-----------------------------

.. include:: loops.rst
   :start-line: 3

Every run locked and settled on its own track. The model's track agrees within 2.1 to 6.6%, and a drained
vctrl is back within 0.33 ps of its vpre delay by the first band vote. The bandwidth column is taken from the
large-signal settling rate from vpre to lock, over which K_d rises about twofold, so it reads below the
small-signal bandwidth at the lock point that the bandwidth row judges (28.6 against 33.9 MHz at ss_hot and
2.2 GHz, band 0, icode 9).

With the band forced to 0 through the band register at ff_cold and 1.8 GHz, a state the search never keeps
(it keeps band 7 there), the starving devices run in moderate inversion at vctrl 0.26 V and the worst spacing
error is 7.64 ps over 20 seeds (spacing bench, low case, schematic; Design failures, "Spacing at low current").

Block budgets
-------------

Each block budget of the plan as its bench prints it in the sign-off run of a clean clone of d23e3e5 (schematic),
except the arbiter's, from its bench run by hand on the circuit of aa59059 (section Arbiter).

=============================================  ===================  ===================  ===================  =========
Budget (plan)                                  tt                   ss_hot               ff_cold              bench
=============================================  ===================  ===================  ===================  =========
detector overlap, ps (15 to 30)                21.5                 28.7 to 28.9         16.5                 pump
up and dn width skew, ps (at most 0.5)         not measured         not measured         not measured         pump
sigma of (I_up - I_dn)/I, % (at most 2.5)      0.79                 0.97                 0.71                 pump
pump unit at icode 7, uA                       8.7                  7.3                  11.2                 pump
sigma of a cell, ps (at most 0.6)              0.46                 0.36                 0.50                 spacing
sigma of a phase buffer, ps (at most 0.3)      0.27                 0.30                 0.24                 spacing
arbiter offset sigma, ps (at most 0.4)         0.57                 0.81                 0.40                 arbiter
arbiter offset sigma after zero cal. (0.15)    0.26                 0.34                 0.22                 arbiter
arbiter stage after step cal., ps (6.25+-0.5)  5.29 to 5.88         5.63 to 6.07         5.55 to 6.22         arbiter
vpre below the window top, mV (at least 50)    66.9                 56.1                 77.7                 delay_line
band 0 at vpre, ps (under 448 at ss_hot)       311                  422                  227                  delay_line
sampling edge after half a cell, ps (+-3)      0.45                 0.70                 -0.45                selftest
=============================================  ===================  ===================  ===================  =========

The width skew has no measurement of its own since the pump's switches are driven make before break, so the
mid-rail widths no longer mark when the current changes path (``signoff/pending``, pump_width_skew); the zero-skew
charge that it feeds is the pump offset row, met.

The edge monitor trips 4.4, 6.5 and 2.8 ns after the last edge (tt, ss_hot, ff_cold) and never in a running
1.6 GHz reference at 45 to 55% duty; the divider divides by 4 from power-up at 1.6 to 2.4 GHz, and the
retiming flops have over 100 ps of setup and hold (edge_monitor bench, the project's own rows monitor_trip,
monitor_false_trips and clk4_division). The arbiter's offset sigma is over its budget at tt and ss_hot, before and
after the zero calibration, and its calibrated stage is short at tt and ss_hot; the arbiter offset row is met and
the window row is missed at ss_hot.

Doubled wire load
-----------------

This study was run on the design before every device carried its source and drain diffusion and has not been
rerun since; its figures describe that design. No analog layout exists on this kit, so the layout step of the
design is a study of every bench at every corner with the estimated wire load on every internal net doubled from 0.15 to 0.3 fF (``make wire2``, schematic). Every
ngspice run prints the wire load that its deck simulated and the bench fails when it differs from the setting, so
no figure at 0.3 fF can come from a deck that ignored it. The logic bench is the controller's RTL around fits from
the three corners and has no wire load; the model bench refits the loop at 0.3 fF, so bandwidth, lock time and
jitter move with it. Every figure of the study is in Doubled wire load; the margins of every binding row are in
Results.

Doubling the wire load moves most figures by a few percent of their margin. The largest moves are the arbiter
offset, up by 0.5 to 0.66 ps to 1.31, 1.81 and 1.33 ps (0.19 ps left at ss_hot, against 0.85 ps at 0.15 fF), the
pump offset at ss_hot, from 3.38 to 3.82 ps (0.18 ps left), and the self-test margin at tt, down 1.55 ps to
12.0 ps. The loop's static error, power and agreement, the range and the spacing move by under 0.3 ps, 0.05 mW,
1 point, 1% and 0.03 ps; the refitted model's bandwidth moves by under 0.7 MHz, and its lock time and jitter do
not move.

Two benches first failed at ff_cold with 0.3 fF, on solver traps rather than in the circuit (Design failures, "Runs
at 0.3 fF and at the crossings"). The model's deck was mended and rerun. The edge-monitor bench stops with a time
step collapse on the supply branch near 18 ns; chgtol=1e-16 carries it, but costs the bench half as much CPU
again at every corner, so its deck keeps its options and the monitor rows have no 0.3 fF figure at ff_cold.

Crossings
---------

This study too was run on the design before the diffusion loads and has not been rerun. ``make crossings`` runs
each block's shortest bench once at each crossing (schematic): the delay-line, self-test, pump, arbiter and edge-monitor benches, and the model bench for the loop figures, at ss and -40 C, at ff, 125 C
and 0.665 V, at ss_hot with passives x0.8 and at ff_cold with passives x1.2, and the self-test bench with the
reference at 45 and 55% duty at the three corners. Each cell gives the figure and, in brackets, its margin.

.. include:: crossings_rows.rst
   :start-after: negative when missed.

The benches themselves first failed at three crossings and were mended (Design failures, "Runs at 0.3 fF and at
the crossings"): the delay line still passes a clock at 0.10 V at ff, 125 C and 0.665 V, below the bench's search;
the model's block decks found no operating point at ss and -40 C and at ff_cold with slow passives; and the
self-test bench's lock step went the wrong way at the two passive crossings. The circuit misses stay on
``signoff/pending``:

* the self-test margin is 7.6 ps at ss and -40 C and 3.1 to 4.1 ps with the reference at 45 and 55% duty, against
  10 ps, although every word read is right. Level sampling at half a cell leaves 0.5 - 8 abs(duty - 0.5) of a
  cell to the nearest falling tap edge, 0.26 cell at 47% and 0.10 cell at 45%, less the sampler's aperture spread
  between rising and falling data, whose falling side moves 4.5 ps between ss at 125 C and at -40 C. No
  level-sampling point leaves more than 0.1 cell (5.7 ps at 2.2 GHz) at 45 and 55% duty; a differential sampler
  reached 12.9 ps at ss and -40 C in the self-test bench but is not in the product (Design failures, "Self-test
  margin at the crossings").
* the loop bandwidth after trim is 25.4 MHz at ss_hot with fast passives (band 3 at 2.2 GHz, near the window top),
  26.2 and 29.2 MHz at ff, 125 C and 0.665 V (bands 7 and 6) and 80.4 MHz at ff_cold with slow passives (band 1 at
  2.2 GHz with icode 15). At one code band 1 spans 2.42:1 over the corners and crossings, against the 2:1 of the
  30 to 60 MHz window, so no table of one code a band holds every crossing; a table chosen over the corners and
  the crossings still leaves bands 6 and 7 at 28.9 MHz. The trim registers can be rewritten after a measurement of
  the loop gain in place, which the controller does not do.
* the arbiter window, already unmet at the corners. Its known-answer table has one wrong entry at ss_hot (band 7,
  s = -6 ps, e = -10 ps, inside that band's -11.28 ps edge), which no row judges.

At ss and -40 C the model's loop gives 52.1 to 56.3 MHz after trim, lock from reset in 133 ns, a lock vctrl 63 mV
inside the window and 1.04 ps of random jitter (estimate), the largest of any case and inside the 4 ps limit.

Controller layout
-----------------

The controller goes through the kit's stock OpenROAD flow (``flow/run.sh``, ``make flow``; the flow bench in the
sign-off): synthesis at the slow libraries, placement and routing repaired at the slow and fast corners, and a
timing report of the routed, extracted layout at both corners by ``flow/report.tcl``. The constraints
(``flow/constraint.sdc``, in ps and fF) are:

==========================  ==============================================================================
Constraint                  Value
==========================  ==============================================================================
clk4                        1818 ps (550 MHz, the 2.2 GHz reference over 4), 10 ps uncertainty; the same layout
                            is timed at 1667 ps (600 MHz, the 2.4 GHz stretch) as a figure
derate                      early 0.95, late 1.05 on every cell and net
word[7:0], late             from the falling edge of clk4, 20 to 120 ps (the divider's retiming flops), so
                            they arrive half a cycle after the capturing edge
missing                     asynchronous, false path into the two synchronising flops
addr, wdata, write, rst_n   from the rising edge, 0 to 40% of the cycle (the host side)
wsel, icode, start          settle within 417 ps of the rising edge (one reference period at 2.4 GHz), since
                            the arbiter and the pump use them within one reference cycle
band, clear_missing         settle within the cycle
rdata, lock, lost,          0 to 30% of the cycle (the host side), 2 fF each
calib_fail
inputs driven by            BUFx2
hold margin of the repair   20 ps at both corners
==========================  ==============================================================================

The loads of the outputs to the analog part are the gate fins that each net reaches in the netlists, at
0.0631 fF a fin, plus 0.15 fF of wire. That figure is the gate charge of an nmos_slvt device taken from 0 V to
the supply, divided by the supply, at ff_cold (0.735 V, -40 C), the largest of the corners and flavours (model
cards, 0.0512 fF at tt and 0.0435 fF at ss_hot). Each output's hold check is against the rising edge with no
external delay.

=================  ====  ==========  ============================================================================
Output             Fins  Load (fF)   Gates driven
=================  ====  ==========  ============================================================================
band[0]            384   24.38       band switches of the ten line cells, the twin cell, the half cell and the
                                     arbiter
band[1]            768   48.61       as band[0]
band[2]            1536  97.07       as band[0]
icode[0]           11    0.84        the pump's code inverter, park, enable and dump switches
icode[1]           19    1.35        as icode[0]
icode[2]           35    2.36        as icode[0]
icode[3]           67    4.38        as icode[0]
wsel[0], wsel[1]   96    6.21        the arbiter's step select
start              12    0.91        the detector's start flop
clear_missing      2     0.28        the edge monitor's clear inverter
=================  ====  ==========  ============================================================================

In the routed layout of the sign-off run of a clean clone of d23e3e5, wsel[0] is the worst setup path at 550 MHz,
50.3 ps inside its 417 ps at the slow corner, and the repair drives band[2] from a BUFx6f and band[1] from a
BUFx3. The flow bench also counts the nets over the libraries' slew and capacitance limits at either clock (the
project's rows slew_violations and capacitance_violations, at most 0), so an output buffer too weak for its
netlist load fails the bench even where its slack is met. OpenROAD's fanout count stops the tool here, so fanout
is not counted.

.. include:: controller.rst

.. image:: controller.png

Area
----

.. include:: area.rst
   :end-before: transistors =

The estimate is 4994 um2, 96% of it the capacitors (the pump's dump capacitors that follow the code, C_loop and
the vtop hold take most of the 9.6 pF). The 20 resistors (10.6 Mohm, mostly the pump's 10 Mohm dump
keeper and the edge monitor's two 260 kohm ramps) are outside it, since the kit has no resistor device.

===================  ======================================  ==========================================
Part                 Area (um2)                              Source
===================  ======================================  ==========================================
analog part          4994                                    estimate from the devices (above),
                                                             schematic
controller           die area in Controller layout           flow bench, layout
===================  ======================================  ==========================================

Power
-----

The loop bench measures the analog part's supply power in lock at 2 GHz (Results): 4.25 mW at tt, 3.22 mW at
ss_hot and 6.11 mW at ff_cold (schematic, the sign-off run of a clean clone of 9c5494a). The controller's power is
the flow bench's vectorless estimate at the typical libraries and 550 MHz (Controller layout), so the IP's power
at tt is their sum, within the 20 mW limit by a wide margin.

The arbiter and its tap buffers have supply pins of their own, one a group, which the product ties to vdd. The
loop bench averages each over the same 32 cycles in lock.

======================================  =======  =======  =======
arbiter supply group (mW)               tt       ss_hot   ff_cold
======================================  =======  =======  =======
tap buffers (three real, eight dummy)   0.114    0.101    0.142
source legs                             0.093    0.082    0.110
chains                                  0.098    0.093    0.113
sampler and timer                       0.054    0.052    0.066
bias, trims and decode                  0.158    0.107    0.248
arbiter in all                          0.517    0.436    0.677
======================================  =======  =======  =======

In that run the seven dummy buffers and the twin's were their input stage alone, which cost the self-test
0.49 ps of margin at ss_hot. They are whole buffers again, each loaded as the arbiter's source legs, so the tap
buffers take 0.444 mW at tt and the arbiter 0.845 mW, against the plan's 0.5 mW (on the pending list), and the
analog part 4.59 mW (the arbiter power deck, ``benches/arbiter_power.sp``, on 5f66a50 at tt with vctrl held at
0.4152 V in band 2, schematic).
Before the step trim's units went to half a fin's current the arbiter took 1.21 mW at tt (Design failures,
"Arbiter power").

Plots
-----

.. image:: tuning.png

.. image:: lock_tt.png

.. image:: phase_noise_tt.png

.. image:: controller.png

All four are generated by ``make report`` from the sign-off run of a clean clone of d23e3e5: the tuning curves of every band at the three corners
from the delay-line bench (schematic), the lock transient at tt from the loop bench (schematic, with the model's
track from the same start), and the phase noise at ck360 by source at tt from the model bench's noise budget, an
estimate from kick sensitivities and .noise, since ngspice has no periodic noise analysis, and the routed
controller's metal (M2 to M7) from the flow bench's GDS (layout).
