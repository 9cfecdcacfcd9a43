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

RESULTS_DATASHEET
