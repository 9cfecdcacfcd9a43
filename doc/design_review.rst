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
