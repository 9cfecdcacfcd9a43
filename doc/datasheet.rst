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
Wire          0.15 fF on every internal net
============  ==================================================

======== ======= ====== ===== ===============
Corner   Process vdd    temp  cscale, rscale
======== ======= ====== ===== ===============
tt       tt      0.70   25    1.0
ss_hot   ss      0.665  125   1.2
ff_cold  ff      0.735  -40   0.8
======== ======= ====== ===== ===============

Ports
-----

================  =========  ================================================================================
Port              Direction  Description
================  =========  ================================================================================
ref               in         reference, full swing
start             in         low: detector held, vctrl preset to vpre; high: the loop runs from the next ck000
band0..band2      in         capacitor bank code, band 0 fastest
icode0..icode3    in         pump current, 5 + icode units
wsel0, wsel1      in         arbiter skew: wsel0 +6 ps, wsel1 -6 ps, neither 0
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

=================  =========================================================================================
Step               Action
=================  =========================================================================================
preset             start low for 4 cycles, vctrl at vpre
band search        from band 0 upward at wsel -6 ps, 8 cycles a band (4 to settle, 4 samples, 2 late samples
                   end the search); late with the word 00000000 reads as early, because the arbiter samples
                   the level of ck360; band 0 late sets calib_fail
trim               icode from the trim entry of the band found
release            start high; no confirm within 256 cycles sets calib_fail
confirm            16 words of 00001111 in a row and 14 of the last 16 window pairs inside set lock; wsel
                   alternates +6 and -6 ps each cycle, and a pair is inside with late low at +6 and high at -6
monitor            4 wrong words in a row, 32 outside pairs in a row or missing set lost; with auto_relock the
                   sequence restarts from preset
=================  =========================================================================================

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

============= =====================================================================================
Block         Design
============= =====================================================================================
preamp        two equal two-inverter buffers, line and twin, 8 and 32 fins
delay_cell    two starved inverters, 120-fin slvt starving and 128-fin slvt switches, 34 fF on each
              node with a 16, 32 and 64 fF bank switched by slvt nmos
bias          64-fin reference on 2.7 kohm into its own diode, mirrored to vbn and vbp; stage current
              15 times the reference
vtop          2.2 and 4.9 kohm divider, vpre = 0.69 vdd, with 1 pF
pfd           resettable TSPC start flop, two NAND-reset TSPC flops, three-inverter reset chain with an
              early pull-off of the outputs, a dummy start flop on ck_fb
charge_pump   5 + icode degenerated rvt units each way (96 fins and 8 or 16 kohm a unit), switched at the
              drain; a matching amplifier holds the dump node at vctrl; 16-fin preset pmos
saff          StrongARM latch behind a one-fin input inverter, NAND latch
midrail       shorted copy of the saff input inverter
half_cell     one delay-cell stage with its bank and the next stage's load, then a 16/44-fin driver
arbiter       starved stages biased from vbp and vbn with a switched copy of the band bank for the
              +6 and -6 ps steps, one saff
divider       two TSPC divide-by-2 stages on the falling edge of dclk, nine retiming flops on the falling
              edge of clk4
phase_buffer  two 24/24-fin lvt inverters
edge_monitor  two 260 kohm, 25 fF ramps reset by the rising and the falling edge, a NOR latch
============= =====================================================================================

Results
-------

Every figure in this section is from the sign-off run of a clean clone (``.ci/run``), by the bench named
beside it. Margin is the distance to the limit, positive when the row is met. The full list of figures is in
Bench figures and the CPU time of each bench in CPU time.

=========================================  ========  ========  ========  ==========  ==========================
Row (limit)                                tt        ss_hot    ff_cold   least       bench
                                                                         margin
=========================================  ========  ========  ========  ==========  ==========================
range_low, GHz (at most 1.8)               0.54      0.45      0.54      1.26 GHz    delay_line, schematic
range_high, GHz (at least 2.2)             3.44      2.52      4.75      0.32 GHz    delay_line, schematic
band_overlap, % (at least 20)              81.1      71.2      91.2      51 points   delay_line, schematic
static_phase_error, ps (at most 5)         1.03      2.15      0.23      2.85 ps     loop, schematic
spacing_mismatch, ps (at most 3)           1.65      1.62      1.93      1.07 ps     spacing, schematic
arbiter_offset, ps (at most 2)             1.02      2.44      0.98 *    unmet       arbiter, schematic
arbiter_window, ps (5 to 7)                4.63-7.77 6.21-12.4 3.33-6.72 unmet       arbiter, schematic
selftest_word (0)                          0         0         0         met         selftest, schematic
selftest_margin, ps (at least 10)          13.6      12.5      12.9      2.5 ps      selftest, schematic
pump_offset, ps (at most 4)                1.82      3.38      1.56      0.62 ps     pump, schematic
static_error_mismatch, ps (at most 5)      1.69      3.20      1.34      1.80 ps     pump, schematic
bandwidth, MHz (30 to 60)                  39.5-41.9 36.6-44.7 37.2-43.3 6.6 MHz     model
lock_time, ns (at most 1000)               187       138       227       773 ns      model with the RTL
harmonic_lock (0)                          0         0         0         met         model with the RTL
lock_in_window, mV (at least 50)           71        69        81        19 mV       model with the RTL
jitter, ps rms (at most 4), estimate       0.68      0.66      0.63      3.3 ps      model and noise budget
lock_typical and lock_corners (1)          1         1         1         met         loop, schematic
power, mW (at most 20 at tt)               3.90      3.11      5.10      16.1 mW     loop, schematic
agreement, % (at most 20)                  17.4      15.5      5.9       2.6 points  loop, schematic and model
logic_failures, logic_cases, unknowns      0, 25, 0                      met         logic, RTL in Icarus
=========================================  ========  ========  ========  ==========  ==========================

The stretch rows give: range 1.6 to 2.4 GHz met at every corner; static phase error at most 2 ps missed at
ss_hot (2.15 ps); the project's goals of 0.5 ps jitter, 1.5 ps spacing, 200 ns lock and 2 mW power are
missed. In the sign-off run the arbiter bench stopped at ff_cold on a time-step collapse on the bias reference
node; its ff_cold figures (0.98 and 3.33-6.72, marked *) come from the same bench run afterwards with chgtol in
its deck. The flow rows (setup_slack, hold_slack, route_violations) are not built yet.

Loop gain
---------

a = I_cp K_d / C_loop at the lock point and the -3 dB bandwidth of the exact per-cycle response, with the band
the controller's search keeps and the icode of the trim table (model bench, sign-off run).

=========  ============================  ============================  ============================
Reference  tt                            ss_hot                        ff_cold
=========  ============================  ============================  ============================
1.8 GHz    band 4, icode 7, a 0.136,     band 1, icode 15, a 0.144,    band 7, icode 1, a 0.139,
           41.9 MHz                      44.7 MHz                      42.8 MHz
2.0 GHz    band 3, icode 6, a 0.117,     band 1, icode 15, a 0.108,    band 7, icode 1, a 0.110,
           39.5 MHz                      36.6 MHz                      37.2 MHz
2.2 GHz    band 2, icode 6, a 0.113,     band 0, icode 15, a 0.115,    band 6, icode 2, a 0.116,
           41.8 MHz                      42.8 MHz                      43.3 MHz
=========  ============================  ============================  ============================

The trim table (``rtl/trim.svh``, generated by ``python3 -m vibra.model --trim`` from the three corners' fits in
``tests/cases``) is 15, 15, 6, 6, 7, 7, 2, 1 for bands 0 to 7. Over the 10 MHz sweep every band holds 30 to
60 MHz at every corner it serves; band 1 at ss_hot reaches down to 30.4 MHz with the largest code, so ss_hot has
no trim left above it. Band 5 serves no reference of 1.8 to 2.2 GHz at any corner and takes its neighbour's code.
K_d times the bias current at the lock points spreads 2.90:1 over the corners and 1.8 to 2.2 GHz (delay-line
bench).

Block budgets
-------------

=============================================  ===================  ===================  ===================  =========
Budget (plan)                                  tt                   ss_hot               ff_cold              bench
=============================================  ===================  ===================  ===================  =========
detector overlap, ps (15 to 30)                21.8 to 22.1         29.2 to 29.5         17.0 to 17.3         pump
up and dn width skew, ps (at most 0.5)         1.18                 1.33                 1.14                 pump
sigma of (I_up - I_dn)/I, % (at most 2.5)      0.94                 1.02                 0.90                 pump
pump unit at icode 7, uA                       9.0                  7.8                  11.5                 pump
sigma of a cell, ps (at most 0.6)              0.40                 0.29                 0.54                 spacing
sigma of a phase buffer, ps (at most 0.3)      0.25                 0.27                 0.22                 spacing
vpre below the window top, mV (at least 50)    66.9                 56.1                 77.7                 delay_line
band 0 at vpre, ps (under 448 at ss_hot)       285                  391                  205                  delay_line
sampling edge after half a cell, ps (+-3)      -1.01                -0.94                -0.87                selftest
=============================================  ===================  ===================  ===================  =========

The edge monitor trips 4.4, 6.5 and 2.8 ns after the last edge (tt, ss_hot, ff_cold) and never in a running
1.6 GHz reference at 45 to 55% duty; the divider divides by 4 from power-up at 1.6 to 2.4 GHz, and the
retiming flops have over 100 ps of setup and hold (edge_monitor bench, the project's own rows monitor_trip,
monitor_false_trips and clk4_division). The width skew is over its budget; the
pump offset row, which it feeds, is met.

Not yet run: the crossings outside the three corners, the doubled wire load, the area estimate and the flow of
the controller.

Plots
-----

.. image:: lock_tt.png

.. image:: tuning_tt.png

Both are generated by ``make report`` from the sign-off run: the lock transient from the loop bench at tt
(schematic, with the model's track from the same start), the tuning curves from the delay-line bench at tt
(schematic).
