Design review
=============

The plan was reviewed before circuit design by reviewers who had no part in it. A second reading of the plan
and the specification added five cases (rows 11 to 15). Each row gives the failing case, its severity, the fix
or the reason for none, and the test or run that covers it, with the state of that test now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - 1
     - The sampling clock fired before ck000, so a correct lock read 00011110 and never confirmed.
     - blocker
     - Built. The twin path repeats the front end: the preamp's twin buffer, a twin dummy delay cell on the
       line's bias and band with the front dummy's loads, then half_cell with the bank.
     - Loop bench prints the retimed word in lock (word_code, 15 for 00001111). The selftest bench (rows
       selftest_word, selftest_margin) is not built yet and is pending.
   * - 2
     - The arbiter polarity at -6 ps was stated backwards, and alternating settings could never count 64
       outside in a row.
     - blocker
     - Built in the arbiter: late = [e > s], wsel0 gives s = +6 ps and wsel1 gives s = -6 ps. Pairs are judged
       by the controller, which is not built yet.
     - Arbiter check deck prints late at e = -10, -3, 0, +3, +10 ps for each setting. The arbiter bench and
       the logic bench are pending.
   * - 3
     - A band test at vctrl = vdd put the lock above the pump's window.
     - blocker
     - Built. The preset PMOS in charge_pump connects vctrl to vtop, a divider at 11/14 of vdd (0.55 V at
       0.70 V), and the loop bench takes its band test at vtop.
     - Row lock_in_window needs the model, which is not built yet, and is pending. The pump bench is pending.
   * - 4
     - A band test on the ck225 bit depends on duty cycle and aliases.
     - blocker
     - Built in the arbiter: ck405 (end dummy) through the same mux and buffers as ck360 while band_test is
       high. The upward search belongs to the controller, not built yet.
     - Logic and model cases at 1.8 and 2.2 GHz per corner are pending.
   * - 5
     - The mismatch budget counted fins, not current.
     - blocker
     - Built. Starving devices carry the stage current, 64 fins each, and every line node has a fixed
       capacitor with the bank on top. The capacitor is 20 fF, below the 30 to 50 fF of the plan, because
       30 fF could not reach 2.2 GHz at ss_hot (see Design failures).
     - Row spacing_mismatch needs the spacing bench, which is pending.
   * - 6
     - The arbiter window was narrower than a lock that meets the rows, and depended on the corner.
     - major
     - Built. The skew is a capacitor step on a starved stage biased from vbp and vbn.
     - Row arbiter_window needs the arbiter bench, which is pending.
   * - 7
     - Loop gain numbers were inconsistent.
     - major
     - The pump unit is one eighth of the bias reference, so it tracks the line current. K_d is printed by the
       delay-line bench at every corner.
     - Row bandwidth needs the model, which is pending.
   * - 8
     - The detector overlap could not be 15 to 30 ps.
     - major
     - Built. NAND, three inverters and the NAND-reset flop give an overlap of 43 ps at tt, 62 ps at ss_hot
       and 31 ps at ff_cold (detector and pump deck, schematic). up, upb, dn and dnb come from four equal
       drivers behind a matched split, and a dummy start flop loads ck_fb as the start flop loads ck_ref.
     - Row pump_offset needs the pump bench, which is pending.
   * - 9
     - A reference that stops left lock asserted.
     - major
     - edge_monitor is not built yet.
     - Pending.
   * - 10
     - The CI budget left out faults and per-seed searches.
     - major
     - The loop bench prints its own CPU time and the cost of one device evaluation.
     - CPU table in CPU time per bench.
   * - 11
     - The arbiter samples the level of ck405, so in a short line the band test reads late. At ff_cold and
       1.8 GHz band 0 at vtop is shorter than 4T/9, ck405 has already fallen at the next ck000 edge, and
       the search would stop at band 0 with calib_fail set.
     - blocker
     - Not built yet. The rule goes to the controller: during the band test, late with the word 00000000
       reads as early, because every tap has then fallen. The model must treat the arbiter as a level
       sampler.
     - Delay-line bench prints band0_top_delay_ps at every corner. A development run at ff_cold gave
       184 ps against 4T/9 = 247 ps at 1.8 GHz, so the case holds for this line. The logic bench case at ff_cold and 1.8 GHz is
       pending.
   * - 12
     - A static error held only to a maximum lets a large early (negative) error pass.
     - major
     - Built. The loop bench reports static_error_ps as the absolute value of the mean, and the signed mean
       apart. The pump bench must take the largest absolute offset over the window.
     - pytest cases with an early and a late ck360 of equal size give the same static error and opposite
       signed means. The pump bench is pending.
   * - 13
     - The band test at vtop keeps a band whose delay at vtop is nearly 8T/9, and the lock then lies
       T/(8 K_d) below vtop, which can be under 50 mV.
     - major
     - Not built yet. It belongs to the band search and the model; the fix is to preset and test at least
       50 mV below the window top.
     - Row lock_in_window is pending with the model.
   * - 14
     - The missing-reference flag clears at the first returning edge, before clk4 can record it, so lock
       returns with wrong phases.
     - major
     - Not built yet. edge_monitor and the controller are still to come; the trip must set a flop
       asynchronously that holds lock low until lost has been recorded.
     - Pending (edge_monitor, controller), with a stopped and restarted reference in the logic bench.
   * - 15
     - The self-test samples one inverter after half a cell, so at a reference duty cycle of 47% ck225 falls
       close to the sampling edge.
     - major
     - Still open. Centring the sampling instant at half a cell gives about 16 ps either side at 47 and 53%.
       The sampling edge comes 12.4 ps after half a cell at tt and 13.9 ps at ss_hot (loop bench,
       development runs), so at 47% duty ck225 falls about 4 ps after it. Delaying the saff data inputs by
       a matched inverter, or taking the clock one inverter earlier, is the fix still to be made.
     - Selftest bench at 47 and 53% duty is pending.

Review of the first loop
------------------------

The first loop (every analog leaf on transistors, locked at tt and ff_cold, not settled at ss_hot in 100
cycles) was reviewed by reading its netlists and the sign-off run's waveforms, and by short decks of single
blocks. Rows L1 to L7 are its findings and rows P1 to P5 those of a further reading of the revised plan. The
state column names the bench or run that shows each fix now, with the clean-clone sign-off run in doc/results.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - L1
     - Bandwidth at icode 7 was 32.5, 14.4 and 85.9 MHz (tt, ss_hot, ff_cold), a 6:1 spread against a trim of
       4 to 11 units, so ss_hot needed about 127 cycles to settle.
     - blocker
     - Built. The bias is degenerated so that K_d times the bias current spreads 2.9:1 over the corners and
       1.8 to 2.2 GHz; the pump carries 5 + icode units on a 4-bit code (4:1 in steps of 1.2:1 or less), and the
       trim table per band comes from the three corners' fits.
     - Model bench, row bandwidth, at every corner, frequency and band: met. Loop bench, row lock_corners.
   * - L2
     - Up and down currents differed by 13 to 14% sigma with one-fin replica and units, 18 to 23 ps of static
       error at 3 sigma, and the overlap was 43 to 62 ps.
     - blocker
     - Built. The replica is gone: the pump's own up and down currents meet at the dump node, where a matching
       amplifier holds it at vctrl; degenerated 96-fin units. Overlap 17 to 30 ps by an early pull-off of the
       detector outputs.
     - Pump bench over 20 seeds at every corner: sigma 0.3 to 1.0%, rows pump_offset and
       static_error_mismatch met. The width-skew budget (0.5 ps) is unmet at 1.1 to 1.3 ps and listed.
   * - L3
     - The arbiter step was 5 ps in every band, so scaled to a 62.5 ps cell the window was 8.9 ps in band 0 and
       4.5 ps in band 7.
     - major
     - Built. The arbiter's starved stages carry a switched copy of the band bank.
     - Arbiter bench, 20 seeds, bands 0 and 7: row arbiter_window still unmet (4.6 to 7.6 ps at tt, 6.3 to
       12.3 ps at ss_hot), listed with four attempts.
   * - L4
     - The sampling edge lagged half a cell by 10 to 14 ps, leaving 0.8 to 3.8 ps to a tap edge at 47% duty.
     - major
     - Built. Equal inverter counts in the data and clock paths and a 16/44-fin sampling driver; the bench
       measures the sampler's apertures under the real clock.
     - Selftest bench at every corner, 47 and 53% duty, 1.8 and 2.2 GHz, the bands the search keeps: rows
       selftest_word and selftest_margin met (12.5 to 13.6 ps).
   * - L5
     - The range row counted 1/D at the window top, while the band test at vtop stopped at 2.03 GHz at ss_hot.
     - blocker
     - Built. vpre is 56 to 78 mV below the window top, the band test is on ck360 at -6 ps at vpre, band 0 at
       vpre is 391 ps at ss_hot, and the range rows count what the search can lock.
     - Delay-line bench, rows range_low, range_high and band_overlap: met. Model bench, row lock_in_window.
   * - L6
     - clk4 came from the ck180 loop buffer, so a stopped reference stopped the controller too.
     - major
     - Built. The divider runs from the preamp's twin output through a phase buffer, on the falling edge of
       dclk for retiming hold; edge_monitor latches missing.
     - Edge-monitor bench at every corner (trip, false trips, clk4 ratio at 2.4 GHz, retiming margins); logic
       bench case with the reference stopped for 100 ns.
   * - L7
     - The two benches of the first loop took 149 core-minutes before any other bench.
     - major
     - Budgets per bench (loop 20 core-minutes a corner, delay_line 10, others 6); the loop bench fits one
       loaded cell and the pump and starts from the real preset.
     - CPU time (doc/cpu.rst) from the sign-off run, with the benches over budget marked.
   * - P1
     - A line made faster for 2.2 GHz at ss_hot might lose 1.8 GHz at ff_cold.
     - minor
     - None needed: the bank grew with the faster stage.
     - Range rows at ff_cold: met.
   * - P2
     - An 8/9 band test on ck405 needs 1.30 times of tuning wherever the next band just fails.
     - blocker
     - Built. The band test compares ck360 with ck000 at s = -6 ps; the arbiter lost its ck405 input; the
       controller reads late with the word 00000000 as early.
     - Logic bench cases at 1.8, 2.0 and 2.2 GHz at every corner and the short line at ff_cold; model sweep
       in 10 MHz steps (row lock_in_window).
   * - P3
     - A target in a cannot hold 30 to 60 MHz at every frequency.
     - major
     - Built. The model computes the -3 dB point of the exact per-cycle response and the trim picks a code per
       band over every corner and frequency that band serves.
     - Model bench, row bandwidth: met at every corner.
   * - P4
     - CPU budgets were below the measured cost.
     - major
     - Budgets from the measured cost; the loop bench runs the model's settling count plus 32 cycles.
     - CPU time (doc/cpu.rst).
   * - P5
     - The spacing budget gave nothing to the phase buffers.
     - major
     - Built. 24/24-fin phase buffers, stage current above 800 uA at lock.
     - Spacing bench, 20 seeds at every corner: cell sigma 0.29 to 0.54 ps, buffer sigma 0.22 to 0.27 ps,
       row spacing_mismatch met. At ff_cold, 1.8 GHz, band 0 (a case the search never keeps) the row is
       missed at 9.3 ps and listed.
