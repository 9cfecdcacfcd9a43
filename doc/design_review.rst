Design review
=============

The plan was reviewed before circuit design by reviewers who had no part in it. A second reading of the plan
and the specification added five cases (rows 11 to 15). Each row gives the failing case, its severity, the fix
or the reason for none, and the test or run that covers it, with its state in the sign-off run of a clean clone
of 46a779d (Bench figures; schematic, except the model and logic benches, and the flow bench on the routed
layout).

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
       line's bias and band with the front dummy's loads, then half_cell with the bank, whose 16/44-fin driver
       clocks the samplers (row L4).
     - Selftest bench at every corner, 47 and 53% duty, 1.8 and 2.2 GHz: row selftest_word 0 wrong words and
       row selftest_margin 13.56, 12.48 and 12.94 ps (tt, ss_hot, ff_cold), met. Loop bench: word_code 15
       (00001111) in lock at every corner, with no word change.
   * - 2
     - The arbiter polarity at -6 ps was stated backwards, and alternating settings could never count 64
       outside in a row.
     - blocker
     - Built in the arbiter: late = [e > s], wsel0 gives s = +6 ps and wsel1 gives s = -6 ps; its sampler clock
       is a pulse ended by a timer in a NOR restoring gate (row 6). The controller judges pairs: 14 of the last
       16 inside confirm lock, 32 outside pairs in a row set lost.
     - Arbiter bench, late at e = -10, -3, 0, +3, +10 ps for each setting in bands 0 and 7: truth_errors 0, 1
       and 0 (tt, ss_hot, ff_cold). The wrong entry is band 7 at ss_hot, s = -6 ps and e = -10 ps, which lies
       inside that band's -11.28 ps edge (row 6). Logic bench (25 cases, 0 failures): an error of 10 ps
       either way never locks, +10 ps after lock sets lost, and e = 0 locks at every corner.
   * - 3
     - A band test at vctrl = vdd put the lock above the pump's window.
     - blocker
     - Built. The 16-fin preset PMOS in charge_pump connects vctrl to vtop, a 2.2 and 4.9 kohm divider with
       1 pF that gives vpre = 0.69 vdd (0.483 V at tt), and the band test is taken at vpre (rows 13 and P2).
     - Model bench, sweep of 1.8 to 2.2 GHz in 10 MHz steps with the controller RTL: row lock_in_window 71.8,
       65.0 and 82.6 mV (tt, ss_hot, ff_cold), met. Pump bench over the window up to vpre: row pump_offset
       1.82, 3.38 and 1.56 ps, met.
   * - 4
     - A band test on the ck225 bit depends on duty cycle and aliases.
     - blocker
     - Built, then replaced by row P2: the band test compares ck360 with ck000 at s = -6 ps at vpre, and the
       arbiter has no ck405 input. The controller searches upward from band 0, 8 cycles a band.
     - Logic bench: lock from reset at 1.8, 2.0 and 2.2 GHz at every corner in the band the fit expects, and
       at 47 and 53% duty at tt and 2.2 GHz, pass (25 cases, 0 failures). Model bench sweep in 10 MHz steps:
       row harmonic_lock 0 at every corner, met.
   * - 5
     - The mismatch budget counted fins, not current.
     - blocker
     - Built. The starving devices are 120-fin slvt and carry 850 to 1389 uA a stage at lock, and every line
       node has a fixed 34 fF capacitor, inside the plan's 30 to 50 fF, with the 16, 32 and 64 fF bank on top.
       The first cell's 20 fF rose to 34 fF when the switches doubled to 128 fins (Design failures,
       "Switch-limited starved stage").
     - Spacing bench, 20 seeds at every corner: row spacing_mismatch 1.73, 1.54 and 1.94 ps (tt, ss_hot,
       ff_cold), met. At ff_cold, 1.8 GHz, band 0 (486 uA a stage, a case the search never keeps; the bench run
       by hand) the worst error is 7.64 ps, unmet and pending (spacing_low_current).
   * - 6
     - The arbiter window was narrower than a lock that meets the rows, and depended on the corner.
     - major
     - Built. The skew is a capacitor step on 256-fin starved stages biased from vbp and vbn, with the line's
       switch ratio and a switched copy of the band bank (row L3). The sampler clock is a pulse ended by a
       timer in a NOR restoring gate (61 to 145 ps), with step capacitors 8% larger (Design failures, "Arbiter
       offset across the reference period").
     - Arbiter bench, 20 seeds, bands 0 and 7: row arbiter_window 4.81 to 7.72 ps (tt), 5.31 to 12.51 ps
       (ss_hot) and 3.33 to 6.32 ps (ff_cold) against 5 to 7 ps, unmet and pending after five recorded
       attempts. Logic bench: an error of 4.5 ps with the thresholds moved 1.8 ps the same way locks in either
       sign, passes.
   * - 7
     - Loop gain numbers were inconsistent.
     - major
     - The pump unit is one eighth of the bias reference, so it tracks the line current; the pump carries
       5 + icode units on a 4-bit code with a trim table from the model (row L1). K_d is printed by the
       delay-line bench at every corner.
     - Model bench, row bandwidth: 40.3 to 43.7 MHz (tt), 37.3 to 47.0 MHz (ss_hot) and 37.1 to 43.2 MHz
       (ff_cold), met, with K_d at lock 0.77 to 1.45 ns/V (delay-line bench). Unmet at three crossings (25.4 to
       80.4 MHz, make crossings) and pending (crossing_bandwidth).
   * - 8
     - The detector overlap could not be 15 to 30 ps.
     - major
     - Built. NAND, three inverters and NAND-reset TSPC flops, with a 16-fin PMOS that pulls each output off
       from the reset chain's second inverter (row L2). up, upb, dn and dnb come from four equal 14/12-fin
       drivers behind a matched split (a 4-fin pass gate and an 8-fin inverter), and a dummy start flop loads
       ck_fb as the start flop loads ck_ref.
     - Pump bench at zero skew over the window: overlap 21.8 to 22.1 ps (tt), 29.2 to 29.5 ps (ss_hot) and
       17.0 to 17.3 ps (ff_cold), inside 15 to 30 ps; row pump_offset 1.82, 3.38 and 1.56 ps, met. The width
       skew of 1.18, 1.33 and 1.14 ps is over the plan's 0.5 ps, unmet and pending (pump_width_skew).
   * - 9
     - A reference that stops left lock asserted.
     - major
     - Built. In edge_monitor two 260 kohm, 25 fF ramps, reset by the rising and the falling edge, set a NOR
       latch; missing gates lock at the pin at once, and the controller sets lost.
     - Edge-monitor bench at every corner: row monitor_trip 4.42 to 4.43, 6.48 to 6.51 and 2.80 to 2.81 ns
       (tt, ss_hot, ff_cold) against 2 to 10 ns, and row monitor_false_trips 0 in a running 1.6 GHz reference
       at 45 to 55% duty, met. Logic bench with the reference stopped for 100 ns after lock: lock falls at once,
       lost is set and the loop locks again, passes.
   * - 10
     - The CI budget left out faults and per-seed searches.
     - major
     - Budgets per bench (loop 20 core-minutes a corner, delay_line 10, every other bench 6, the faults 25 in
       all). Every bench prints its ngspice CPU time, and the loop bench its device count (864).
     - CPU time: every bench and corner inside its budget except the arbiter bench (7.7 to 10.0 core-minutes
       against 6), the loop at ff_cold (20.4 against 20) and the flow bench (7.0 against 6, flow bench run), so
       the faults take about 27 core-minutes against 25; unmet and pending (bench_cpu).
   * - 11
     - The arbiter samples the level of ck405, so in a short line the band test reads late. At ff_cold and
       1.8 GHz band 0 at vtop is shorter than 4T/9, ck405 has already fallen at the next ck000 edge, and
       the search would stop at band 0 with calib_fail set.
     - blocker
     - Built in the controller: during the band search, late with the word 00000000 reads as early, because
       every tap has then fallen, and the model treats the arbiter as a level sampler. The band test is now on
       ck360 (row P2); the arbiter's pulsed sampler clock still samples the level of ck360 at the ck000 edge.
     - Delay-line bench: band 0 at vpre is 204.6 ps at ff_cold, under T/2 = 278 ps at 1.8 GHz, so the case
       holds for this line. Logic bench: the short line at ff_cold and 1.8 GHz locks without calib_fail, and
       short bands that read late with the word 00000000 read as early, pass.
   * - 12
     - A static error held only to a maximum lets a large early (negative) error pass.
     - major
     - Built. The loop bench reports static_error_ps as the absolute value of the mean and mean_error_ps, the
       signed mean, apart. The pump bench takes the largest absolute offset over the window and prints the
       signed value beside it.
     - Loop bench: row static_phase_error 1.03, 2.16 and 0.21 ps (tt, ss_hot, ff_cold), met, with signed
       means -1.03, -2.16 and -0.21 ps (ck360 early). Pump bench: row pump_offset 1.82, 3.38 and 1.56 ps, all
       negative, met. pytest cases with an early and a late ck360 of equal size give the same static error and
       opposite signed means, and the pump's worst keeps the largest magnitude in any order.
   * - 13
     - The band test at vtop keeps a band whose delay at vtop is nearly 8T/9, and the lock then lies
       T/(8 K_d) below vtop, which can be under 50 mV.
     - major
     - Built. The preset is vpre = 0.69 vdd, 56 to 78 mV below the window top, and the band test is taken
       there on ck360 at s = -6 ps (rows L5 and P2).
     - Model bench, sweep of 1.8 to 2.2 GHz in 10 MHz steps: row lock_in_window 71.8, 65.0 and 82.6 mV (tt,
       ss_hot, ff_cold) against 50 mV, met. Delay-line bench: vpre 66.9, 56.1 and 77.7 mV below the window top.
   * - 14
     - The missing-reference flag clears at the first returning edge, before clk4 can record it, so lock
       returns with wrong phases.
     - major
     - Built. The edge monitor's NOR latch is set-dominant and holds missing until clear, which the controller
       raises only after lost has been recorded; missing passes two synchronising flops and gates lock at the
       pin at once, and reset also clears the latch.
     - Edge-monitor bench at every corner: missing holds from the trip through the returning reference until
       clear (holds 1), met. Logic bench with a stopped and restarted reference: clear follows lost, the loop
       locks again and lost stays set until written, passes.
   * - 15
     - The self-test samples one inverter after half a cell, so at a reference duty cycle of 47% ck225 falls
       close to the sampling edge.
     - major
     - Built (row L4). The data and clock paths have equal inverter counts, and half_cell's 16/44-fin driver,
       whose high trip point takes back the sampler's decision time, puts the sampling edge 0.87 to 1.01 ps
       before half a cell.
     - Selftest bench at 47 and 53% duty at every corner: row selftest_margin 13.56, 12.48 and 12.94 ps (tt,
       ss_hot, ff_cold) and row selftest_word 0, met. At the crossings (45 and 55% duty, and ss at -40 C) the
       margin is 3.05 to 7.63 ps with every word right, unmet and pending (crossing_selftest_margin).

Review of the first loop
------------------------

The first loop (every analog leaf on transistors, locked at tt and ff_cold, not settled at ss_hot in 100
cycles) was reviewed by reading its netlists and the sign-off run's waveforms, and by short decks of single
blocks. Rows L1 to L7 are its findings and rows P1 to P5 those of a further reading of the revised plan. The
state column names the bench or run that shows each fix now, from the same runs as above.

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
     - Built. The 64-fin bias reference is degenerated by 2.7 kohm, so that K_d times the bias current spreads
       2.9:1 over the corners and 1.8 to 2.2 GHz; the pump carries 5 + icode units on a 4-bit code (4:1 in
       steps of 1.2:1 or less), and the trim table per band (15, 15, 6, 6, 7, 7, 2, 1) comes from the three
       corners' fits.
     - Model bench over 1.8 to 2.2 GHz in the bands the search keeps: row bandwidth 37.1 to 47.0 MHz over the
       corners, met; unmet at three crossings and pending (crossing_bandwidth). Loop bench: row lock_corners,
       locked at tt, ss_hot and ff_cold, met.
   * - L2
     - Up and down currents differed by 13 to 14% sigma with one-fin replica and units, 18 to 23 ps of static
       error at 3 sigma, and the overlap was 43 to 62 ps.
     - blocker
     - Built. The replica is gone: the pump's own up and down currents meet at the dump node, where a matching
       amplifier holds it at vctrl; degenerated 96-fin rvt units (8 kohm a unit up, 16 kohm down). Overlap 17
       to 30 ps by an early pull-off of the detector outputs.
     - Pump bench over 20 seeds at every corner: sigma of (I_up - I_dn)/I 0.29 to 1.02%, overlap 17.0 to
       29.5 ps, rows pump_offset (1.82, 3.38, 1.56 ps) and static_error_mismatch (1.69, 3.20, 1.34 ps) met.
       The width skew of 1.14 to 1.33 ps is over the 0.5 ps budget, unmet and pending (pump_width_skew).
   * - L3
     - The arbiter step was 5 ps in every band, so scaled to a 62.5 ps cell the window was 8.9 ps in band 0 and
       4.5 ps in band 7.
     - major
     - Built. The arbiter's starved stages carry a switched copy of the band bank. Its sampler clock is a
       pulse ended by a timer in a NOR restoring gate (61 to 145 ps), with step capacitors 8% larger (Design
       failures, "Arbiter offset across the reference period").
     - Arbiter bench, 20 seeds, bands 0 and 7: row arbiter_offset 0.82, 1.15 and 0.83 ps (tt, ss_hot,
       ff_cold), met, with an offset sigma of 0.44, 0.64 and 0.28 ps against the plan's 0.4 ps. Row
       arbiter_window 4.81 to 7.72, 5.31 to 12.51 and 3.33 to 6.32 ps, unmet and pending after five recorded
       attempts.
   * - L4
     - The sampling edge lagged half a cell by 10 to 14 ps, leaving 0.8 to 3.8 ps to a tap edge at 47% duty.
     - major
     - Built. Equal inverter counts in the data and clock paths and a 16/44-fin sampling driver; the bench
       measures the sampler's apertures under the real clock.
     - Selftest bench at every corner, 47 and 53% duty, 1.8 and 2.2 GHz, the bands the search keeps: sampling
       edge -1.01, -0.94 and -0.87 ps from half a cell (tt, ss_hot, ff_cold) against 3 ps either way; rows
       selftest_word (0) and selftest_margin (13.56, 12.48, 12.94 ps) met.
   * - L5
     - The range row counted 1/D at the window top, while the band test at vtop stopped at 2.03 GHz at ss_hot.
     - blocker
     - Built. vpre is 56 to 78 mV below the window top, the band test is on ck360 at -6 ps at vpre, band 0 at
       vpre is 391 ps at ss_hot, and the range rows count what the search can lock.
     - Delay-line bench at tt, ss_hot and ff_cold: rows range_low (0.54, 0.45, 0.54 GHz), range_high (3.44,
       2.52, 4.75 GHz) and band_overlap (81, 71, 91%) met. Model bench: row lock_in_window 71.8, 65.0 and
       82.6 mV, met.
   * - L6
     - clk4 came from the ck180 loop buffer, so a stopped reference stopped the controller too.
     - major
     - Built. The divider runs from the preamp's twin output through a phase buffer, on the falling edge of
       dclk for retiming hold, and its nine flops retime word and late on the falling edge of clk4;
       edge_monitor latches missing.
     - Edge-monitor bench at every corner: row clk4_division 4 from power-up at 1.6 to 2.4 GHz and the trip
       rows met, retiming setup 110 to 131 ps and hold 162 to 177 ps. Logic bench with the reference stopped
       for 100 ns: passes. Flow bench (layout, 550 MHz, word and late arriving half a cycle after the capturing
       edge): setup slack 48.35 ps at the slow corner, hold slack 18.85 ps at the fast corner, 0 route
       violations, met.
   * - L7
     - The two benches of the first loop took 149 core-minutes before any other bench.
     - major
     - Budgets per bench (loop 20 core-minutes a corner, delay_line 10, others 6); the loop bench fits one
       loaded cell and the pump and starts from the real preset.
     - CPU time: loop 18.3 to 20.4 core-minutes a corner against 20 and delay_line 7.9 to 8.0 against 10; the
       arbiter bench (7.7 to 10.0 against 6), the loop at ff_cold and the flow bench (7.0 against 6, flow bench
       run) are over, unmet and pending (bench_cpu).
   * - P1
     - A line made faster for 2.2 GHz at ss_hot might lose 1.8 GHz at ff_cold.
     - minor
     - None needed: the bank grew with the faster stage.
     - Delay-line bench, range rows at ff_cold: range_low 0.54 GHz and range_high 4.75 GHz, met, as at the
       other corners.
   * - P2
     - An 8/9 band test on ck405 needs 1.30 times of tuning wherever the next band just fails.
     - blocker
     - Built. The band test compares ck360 with ck000 at s = -6 ps; the arbiter lost its ck405 input; the
       controller reads late with the word 00000000 as early. The arbiter's sampler clock is now a pulse ended
       by a timer in a NOR restoring gate (row 6).
     - Logic bench: lock from reset at 1.8, 2.0 and 2.2 GHz at every corner and the short line at ff_cold,
       pass (25 cases, 0 failures). Model bench sweep in 10 MHz steps: rows lock_in_window (71.8, 65.0,
       82.6 mV) and harmonic_lock (0) met.
   * - P3
     - A target in a cannot hold 30 to 60 MHz at every frequency.
     - major
     - Built. The model computes the -3 dB point of the exact per-cycle response and the trim picks a code per
       band over every corner and frequency that band serves.
     - Model bench, row bandwidth: 40.3 to 43.7, 37.3 to 47.0 and 37.1 to 43.2 MHz (tt, ss_hot, ff_cold), met.
       At three crossings 25.4 to 80.4 MHz, unmet and pending (crossing_bandwidth).
   * - P4
     - CPU budgets were below the measured cost.
     - major
     - Budgets from the measured cost; the loop bench runs 6 preset cycles, the model's settling count, an
       8-cycle margin and the 32 cycles it averages (79 to 85 cycles).
     - CPU time: loop 18.4, 18.3 and 20.4 core-minutes (tt, ss_hot, ff_cold) against 20, over at ff_cold;
       the arbiter bench 7.7 to 10.0 against 6; every other bench inside its budget; pending (bench_cpu).
   * - P5
     - The spacing budget gave nothing to the phase buffers.
     - major
     - Built. 24/24-fin lvt phase buffers, stage current 850 to 1389 uA at lock.
     - Spacing bench, 20 seeds at every corner: cell sigma 0.29 to 0.54 ps, buffer sigma 0.22 to 0.27 ps,
       row spacing_mismatch met (1.73, 1.54, 1.94 ps). At ff_cold, 1.8 GHz, band 0 (a case the search never
       keeps) the worst error is 7.64 ps, unmet and pending (spacing_low_current).

Review of the built IP
----------------------

The IP as built was reviewed by reading every leaf, bench and the controller, by the sign-off run of a clean clone
of 46a779d and its waveforms, by two transistor loops off the bench's frequency and by short decks of single cells.
Rows R1 to R4, R7 and R11 are the findings that the model, the diffusion loads and the loop bench answer, rows R5,
R6, R8 and R10 those of the controller, its constraints, the CI time and the jitter estimate, and row Q5 comes from
a further reading of the revised plan. Rows R9 and Q1 to Q3 are the arbiter's, rebuilt as a calibrated comparator. The state column names the run that shows each fix now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R1
     - The model's line was 2 to 3% short of the delay-line bench's, so at ff_cold from 2.16 to 2.2 GHz the
       search on transistors kept band 5, whose trim entry was copied from band 4, and the bandwidth row was met
       in the model and missed on transistors.
     - blocker
     - Built. The fit cell is loaded exactly as the delay-line bench loads it, with taps on its input, and vpre is
       taken from the third edge of a running 2 GHz clock, each band's chain on its own bias. The shared bias was
       not the cause: the measured cell lacked its input taps (1% short) and one isolated edge read up to 4.5%
       long in band 7 at ss_hot. The trim table is regenerated for all eight bands from the three corners' fits.
     - Model bench at every corner: project rows line_error (worst 0.08, 0.34 and 0.08% at tt, ss_hot and
       ff_cold) and band_disagreements (0 at each), met; row bandwidth judged at every 10 MHz from 1.8 to
       2.2 GHz in the band the search keeps there 37.2 to 51.1, 33.9 to 48.6 and 36.2 to 43.7 MHz in the sign-off run
       of d23e3e5, met.
   * - R2
     - No device carried a source or drain diffusion, so every bench ran with no junction capacitance.
     - major
     - Built. Every device carries asej, adej, psej and pdej from one per-fin figure (2.21e-16 m2 and 81 nm), which
       puts the schematic INVx2 within 0.62% of the kit's extracted one (datasheet, Operating conditions). Band 0
       at ss_hot then failed the band test, the sampling edge came late, the arbiter's aperture moved and the pump's
       summing nodes took tens of fF; each was resized (Design failures).
     - Every bench at every corner in the sign-off run (Bench figures); ``make diffusion`` for the figure's check.
   * - R3
     - The agreement measure started at cycle 4 and could not see a gain error, and the first comparisons at
       ss_hot moved vctrl the wrong way because the pump's matching loop had not settled.
     - major
     - Built. The preset is held 32 cycles, and the agreement is taken from the first comparison after release as
       the worst of the settling rates' difference, the final errors' difference as a share of the initial error,
       and the largest per-cycle difference.
     - Loop bench at every corner: row agreement 2.79, 2.02 and 4.61% at tt, ss_hot and ff_cold at 2 GHz, met, and
       2.1 to 6.6% at 1.8 and 2.2 GHz (``make loops``). Under this measure the model first read 20.41% at ss_hot
       (0.0929 a cycle against 0.1167 on transistors), since it lacked the pump's motion response (row R4).
   * - R4
     - The model left out the pump's charge per comparison and the bias lag.
     - major
     - Built. The pump enters as its charge per comparison from a detector and pump transient at three skews with
       vctrl held at the lock point and the matching loop closed (first comparisons 1.03 to 1.11 of I e, settled
       gain 1.05 to 1.11), and the bias as a first-order lag of 0.11 to 0.27 ns (10 to 90% in 0.25 to 0.58 ns).
       The review's 21 to 92% of I e for the first comparisons was not reproduced with vctrl held. A vctrl step also
       draws charge from the pump at the comparisons after it, as the matching loop moves the dump capacitor after
       vctrl (91 to 159 fF at code 7, 8 to 19% of the loop capacitor); a fourth pump in the charge deck whose vctrl
       steps measures it, and the model takes it cycle by cycle, scaled with the code's units. The trim table was
       regenerated with it.
     - Model bench at every corner (pump_gain, bias_lag_ns and motion_ff printed); loop bench row agreement.
   * - R7
     - The preset from a drained vctrl was not simulated.
     - minor
     - Built as a second short transistor run from 0 V with ready low, to the first band vote.
     - Loop bench: project row preset_error 0.085, 0.214 and 0.029 ps at tt, ss_hot and ff_cold against 2 ps, met,
       after the vpre divider's current was doubled, its reservoir halved and the preset switch doubled (10.57 ps
       at ss_hot before, Design failures, "Preset from a drained vctrl").
   * - R11
     - A transistor loop at ss_hot and 1.8 GHz was still drifting 0.05 ps a cycle after 76 comparisons.
     - major
     - Built. The slow mode was the pump's matching amplifier, whose 5 kohm and 4 pF zero held a correction for 29
       to 37 ns while the dump node sat 10 to 30 mV off vctrl. The amplifier now has four times the tail, a
       40 kohm and 0.1 pF zero and a dump capacitor that follows the code, and settles within 2% of a 2 mV step
       in 0.9 to 13.6 ns. The run now ends when the transistor error has settled, and the drift over its last 32
       cycles is printed.
     - Loop at ss_hot and 1.8 GHz on transistors: drift over the last 40 cycles from +0.152 to -0.002 ps a cycle.
       Loop bench at every corner: drift_ps 0.021, -0.138 and 0.037 ps at tt, ss_hot and ff_cold, static error
       1.08, 0.28 and 2.14 ps; ``make loops``: drift -0.02 to 0.07 ps at 1.8 and 2.2 GHz.
   * - Q5
     - Judging the final errors against each other fails on fit noise when both are a few tenths of a ps.
     - major
     - Built. The final errors are compared as a share of the initial error.
     - Loop bench, final_agreement_pct at every corner: 0, 0.57 and 2.54% at tt, ss_hot and ff_cold.
   * - R5
     - A control write (a restart, or a disable then an enable) on the clk4 edge of a missing-reference event
       dropped the event, so clear_missing never pulsed and the lock pin and status read 0 on a locked loop until
       reset.
     - major
     - Built. The event sets a flag that only the edge sending clear_missing resets, and the sequencer acts on
       the flag. lost follows the state at the event.
     - Logic bench case write_on_missing (both writes on each of the first six edges after missing rises): it
       failed 2 of 2 on the old controller and passes on the new one; logic bench 0 of 27 failed, 0 unknowns in
       the sign-off run of a clean clone of d23e3e5.
   * - R6
     - Every controller output had a 30% output delay and a 2 fF load, so wsel was never timed against the one
       reference period in which the arbiter uses it, and band[2], about 80 fF of switch gates, was routed with
       a BUFx2 (a 753 ps edge at the slow corner against the libraries' 320 ps).
     - major
     - Built. The constraints carry each analog output's gate load from the netlists, wsel, icode and start
       arrive within 417 ps (one period at 2.4 GHz) of their edge, and band and clear_missing within the cycle.
       The repair now drives band[2] from a BUFx6f and band[1] from a BUFx3.
     - Flow bench (rows setup_slack, hold_slack, route_violations, and the project's rows slew_violations and
       capacitance_violations, which the old layout fails on band[2] under the netlist loads), sign-off run of a
       clean clone of d23e3e5: setup 50.3 ps, hold 23.9 ps, 0 route, slew and capacitance violations.
   * - R8
     - CI took 42 minutes, set by the loop bench and by the flow, which ran on one core and started late, and its
       fault.
     - major
     - Built. The loop bench fits and runs in 10 to 11 core-minutes a corner, and the flow's tools run on four
       threads, so the flow and its fault take about 6 minutes of wall time each.
     - ``.ci/run`` on a clean clone of d23e3e5 on 8 cores: 28.5 minutes, the spec part 1052 s and the faults
       579 s; ``cpu.rst`` from that run (the flow and the faults in all stay over their budgets, on the pending
       list).
   * - R9
     - The arbiter window cannot be met by a capacitor step on a starved node: with no mismatch, in the bands the
       search keeps, the edges were +4.55 / -4.06 ps at ff_cold and up to +7.27 / -8.27 ps at ss_hot, and the
       bench ran band 7 at 1.43 and 0.95 GHz and left the bias's mismatch unrelocked.
     - blocker
     - Built. The arbiter is a calibrated comparator: twelve identical starved stages on each side on a bias
       copied from vbp by a 6-bit steered trim, K = 9 + kcode of them compared with one locked cell in calibrate
       mode, the offset zeroed in zero mode, and the window one stage's excess over its full-current state
       (a whole stage is 7.3 ps at full current at tt). The bench runs 2.0 GHz in the band the delay-line bench's
       search keeps, with the line's bias free of mismatch, and ``make arbiter-grid`` 1.8 and 2.2 GHz.
     - Arbiter bench at every corner, 20 seeds: rows arbiter_offset and arbiter_window (Arbiter in the datasheet,
       and ``signoff/pending`` where unmet).
   * - Q1
     - With its inputs on the detector's loop buffers, the arbiter would watch nodes that the loop holds at the
       pump's offset whatever a static trim does.
     - blocker
     - Built for the arbiter. Its inputs are the taps ck000, ck045 and ck360 through three arbiter buffers, and
       every other tap and the twin's tw000 carry a dummy buffer; the delay cell's fixed output capacitor was
       lowered from 28 to 22.4 fF to keep each tap's load. The static trim on the detector's feedback input is
       not built yet.
     - Delay-line, spacing and self-test benches at every corner (rows range, spacing_mismatch, selftest_word,
       selftest_margin), met; the buffer's mismatch between the two inputs (0.22 to 0.28 ps sigma) is over the
       plan's 0.15 ps (Design failures, "Arbiter buffer mismatch").
   * - Q2
     - Capacitor trims cannot meet their steps and ranges.
     - major
     - Built for the arbiter: the stage trim is a bank of unit starving legs, 16 fixed and 1 to 63 by code,
       each steered into the stages' diode or a dump diode. The offset trim stays a bank of binary varactor units
       on one node, with line drivers scaled to their units, and steps without reversal. The phase interpolator
       for the static and lane trims is not built yet.
     - Arbiter bench: stage_span (the stage's excess at step code 16 against code 63) and offset_step_ps at every
       corner.
   * - Q3
     - An arbiter bench that runs every calibration on transistors costs 40 times its budget.
     - blocker
     - Built. Per chip, one run gives the zero-mode decisions over eight offset codes and the calibrate-mode timing
       at the nominal step code; the controller's two searches (``vibra.arbiter.search``, with pytest known
       answers) run on those curves, and one run at the codes found measures the window edges, each at the skew
       of its edge. The nominal chip is checked against decision ramps. Two chips run side by side.
     - ``doc/cpu.rst``: the arbiter bench stays over its 10 core-minutes a corner (``signoff/pending``,
       bench_cpu).
   * - R10
     - The jitter estimate's limits were not stated: flicker from BSIM-CMG's defaults, the blocks left out and the
       pump's noise with its matching amplifier open.
     - minor
     - Built. The datasheet's Jitter section states each, and the model bench prints the jitter with every
       flicker density at 10, 100 and 1000 times the defaults.
     - Model bench at every corner (jitter_flicker10_ps, jitter_flicker100_ps, jitter_flicker1000_ps), sign-off
       run of a clean clone of d23e3e5.

Review of the calibrated comparator and the cost of the top level
-----------------------------------------------------------------

The calibrated comparator's first build was reviewed by a clean-clone CI run of 6dd70de, its leaves, benches and
run folders. Rows S1 to S3 are the cost and power findings; the window's findings (S4 to S6) are answered with the
window's own work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - S1
     - CI took 78 minutes: the spec part 53 minutes (306.5 core-minutes), the loop's fits, main and drained runs one
       after another, the arbiter bench 20 to 28 and the model bench 10 to 11 core-minutes a corner, the pump
       fault's model bench 24 minutes of wall time.
     - blocker
     - Partly built. The loop's drained run goes beside its main run and its fits run four side by side; the model
       bench's fit decks run side by side and shortened (5 to 6 core-minutes a corner by its own runs); the arbiter
       bench times its read cycles at trtol 1 and runs the offset search in the deck; the runs that check a bench's
       method moved to ``make arbiter-method`` and ``make model-method``. Every bench prints ``cpu_s`` for every
       process that it started, and ``doc/cpu.rst`` gives the spec part and the faults against their budgets.
       The loop's main run stays over 20 minutes, so CI stays over 35.
     - ``doc/cpu.rst`` and the CI wall time (``signoff/pending``, bench_cpu and ci_time).
   * - S2
     - The top level's cost follows its device count: 1347 FinFETs, 502 of them in the arbiter and 44 in its tap
       buffers.
     - major
     - Partly built. Parallel copies are one device of their summed fins (the two source legs of each source, the
       four midrail copies, the reference offset bank's constant lines): 1297 FinFETs in the top level, 456 in the
       arbiter. The chains and their decode, which the calibration uses, were not cut.
     - ``python3 -m vibra.netlists circuits`` prints every leaf's count and the top level's; the loop bench prints
       ``devices``.
   * - S3
     - The arbiter cost a quarter of the IP's power: 3.92 to 4.97 mW in lock at tt when it went in.
     - major
     - Partly built. The arbiter's groups have their own supply pins, and the loop bench prints its power by group.
       A step trim of half-current units with no dump took it from 1.21 to 0.845 mW at tt, and dummy buffers
       of one stage to 0.52 mW, but those cost the self-test margin at ss_hot and were taken out again (Design
       failures, "Arbiter power").
     - Loop bench at tt (arbiter_power_mw and its five groups); ``signoff/pending``, arbiter_power.
