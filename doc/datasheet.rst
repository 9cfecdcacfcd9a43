vibra-phase datasheet
=====================

vibra-phase delivers eight phases of a 1.8 to 2.2 GHz reference, 45 degrees apart, to the samplers of an
eight-way interleaved ADC. The reference passes a preamp and a front dummy cell, where it becomes ck000, and
then eight current-starved delay cells. A start-controlled phase-frequency detector compares ck360 with ck000
and a current-steering charge pump sets vctrl on a 1 pF capacitor until the eight cells delay exactly one
period. Every figure here is from the schematic (transistors, no layout) and names the run that made it.

Operating conditions
--------------------

============  ==================================================
Kit           ASAP7, BSIM-CMG through OSDI
Supply        0.70 V, 0.665 to 0.735 V
Temperature   -40 to 125 C
Reference     1.8 to 2.2 GHz, driven by the kit's INVx2 from a 15 ps edge
Load          10 fF on each phase buffer output
============  ==================================================

======== ======= ====== ===== ===============
Corner   Process vdd    temp  cscale, rscale
======== ======= ====== ===== ===============
tt       tt      0.70   25    1.0
ss_hot   ss      0.665  125   1.2
ff_cold  ff      0.735  -40   0.8
======== ======= ====== ===== ===============

Blocks
------

============= =====================================================================================
Block         Design
============= =====================================================================================
preamp        two equal two-inverter buffers, line and twin, 6 and 24 fins
delay_cell    two starved inverters, 64-fin slvt starving and 48-fin switches, 20 fF on each node
              with a 6, 12 and 24 fF bank switched by nmos
bias          16-fin reference on a 2 kohm source resistor, 1:8 into the starving devices, pump
              unit one eighth of the reference
vtop          1.5 and 5.5 kohm divider at 11/14 of vdd with 1 pF
pfd           resettable TSPC start flop, two NAND-reset TSPC flops, three-inverter reset chain,
              a dummy start flop on ck_fb
charge_pump   4 + icode units of one fin each way, cascodes set by a replica loop, two-stage buffer
              for the dump node, 16-fin preset pmos
saff          StrongARM latch behind a one-fin input inverter, NAND latch
midrail       shorted copy of the saff input inverter
half_cell     one delay-cell stage with its bank, then a 16-fin clock driver
arbiter       matched transmission-gate muxes, quarter-size starved stages with a switched 3.5 to
              3.8 fF step, a saff
divider       two TSPC divide-by-2 stages and nine TSPC retiming flops on the falling edge of clk4
phase_buffer  2-fin and 6-fin inverters
============= =====================================================================================

Results
-------

The closed loop and delay-line figures at every corner are in Bench figures, generated from the sign-off run,
and the CPU time of each bench in CPU time. The loop bench presets the band that the search would keep and a
vctrl that starts ck360 25 ps early, then runs 100 reference cycles on the whole transistor deck.

Not yet built: the spacing, arbiter, selftest, pump and model benches, edge_monitor, the controller and
its flow. The crossings outside the three corners and the doubled wire load have not been run. The pending
list gives each with its reason.
