Design failures
===============

Each entry is a design step that did not work, with its cause and the change that fixed it.

First delay cell too slow for the range
---------------------------------------

The first cell had 32-fin nmos_lvt and pmos_lvt starving devices, 24-fin switches and 30 fF on each node. With
vctrl at 0.49 V it gave 92 ps a cell at tt in band 0 and 174 ps in band 7 (line sweep, transistors, tt), while
2.2 GHz at ss_hot needs about 50 ps a cell in band 0. The starving device ran out of overdrive and the switch in
series dropped 0.19 V. The starving and switch devices became slvt with 64 and 48 fins, and the fixed node
capacitor 20 fF. Band 0 then reached 35 ps a cell at tt.

Undegenerated bias compressed the tuning range
----------------------------------------------

With the reference nmos driven straight from vctrl and a 1:8 mirror into the starving devices, the starving
gates saturated near vctrl = 0.4 V. The line delay changed by less than 4% from 0.45 V to 0.55 V, and nearly
all of the tuning lay between 0.25 V and 0.35 V, where K_d was above 5 ns/V. A source resistor on the
reference device now makes its current nearly linear in vctrl. 4.6 kohm gave only 62 uA at the window top and a
band 0 delay of 49 ps a cell at tt, so the resistor is 2 kohm, which gives about 130 uA and 35 ps.

Behavioural detector and pump settled slowly
--------------------------------------------

The first closed loop used the transistor line with a behavioural detector and pump at tt, band 4, started
25 ps early. Over 55 reference cycles the
error only went from -45 ps to -21 ps, about a fifth of the rate that 70 uA and K_d = 1.4 ns/V give. The
stand-in was not examined further, because the transistor detector and pump were ready, and its deck has
since been removed.

Transistor detector and pump leave ck360 late
---------------------------------------------

With the transistor detector and pump swapped in, the same loop converged from -31 ps towards about +5 ps
at a rate of 6% a cycle (the static phase error limit is 5 ps). The pump's DC currents match within 0.01%
and the leakage on vctrl is 2 pA, but the detector and pump together remove 0.16 fC a cycle at zero skew
(tt, vctrl 0.437 V, icode 3), which is -3.5 ps of offset. The loop cancels it with ck360 late.

The cause was the detector's output drivers. up and dn came from 7n/6p inverters, but upb and dnb came from
2-fin pass gates that drove the pump's steering gates directly. Their edges took 10 to 12 ps against 4.7 ps,
and dnb fell 1.8 ps before dn rose, so the nodes where each group's current splits dipped by about 0.1 V and
recharged from vctrl. Driven by ideal complementary pulses the same pump stayed within -0.54 ps. Each side of
the detector now splits early at a light load into a pass gate and a 4-fin inverter, each followed by the
same 7n/6p driver, so the four pump gates switch together. At zero skew the offset is now -1.26 to +1.09 ps
at tt, -0.63 to +0.51 ps at ss_hot and -1.04 to +1.57 ps at ff_cold over the window for icode 0, 3 and 7
(detector and pump deck, schematic), and the overlap at tt grew from 39 to 43 ps.

Operating point of the whole line
---------------------------------

ngspice needed source stepping for the operating point of the line at tt and found none at ff_cold. The
divider's dynamic nodes float in DC and the bank capacitors' switch nodes float while their band bit is
low. The benches now power up from zero with ``uic``, the loop bench with vctrl, vtop and the start flop
given initial values.

Time step collapse in long runs
-------------------------------

Runs with a maximum step of 2 ps stopped with "timestep too small" near 16 ns, at tt and ff_cold, whatever
the source of the reference. A maximum step of 1 ps with reltol 1e-4 runs through.

Delay-line bench over its time limit
------------------------------------

The first whole sign-off run stopped the delay-line bench at ff_cold after the default 30 minutes, before its
last band. Each band is one run of about 21 ns on 460 transistors with a 1 ps maximum step, and ff_cold's sharp
edges take the most steps. The bench now has 60 minutes.

Switch-limited starved stage
----------------------------

With 64-fin switches, 120-fin starving devices and 45 fF nodes, band 0 at vpre was 525 ps a line at ss_hot.
The starving drain rose only 0.12 V, so the starving device sat in triode and 26% less current gave only 14%
more delay. The switches became 128 fins and the node capacitors 34 fF, which gives 391 ps.

Reference in triode on vbp
--------------------------

With the starving devices at moderate density vbp sits about 0.35 V below vdd, which left the degenerated
reference in triode at vpre. The reference now runs into its own light diode and is mirrored to vbn and vbp.
With 8-fin diodes and 200 fF, vbp then took about 2 ns to settle after a step of vctrl; 16-fin diodes at twice
the reference current and 100 fF settle within a cycle.

Bank too small for gain tracking
--------------------------------

With 9 fF bank units band 7 at vpre was 370 ps at ff_cold, so every reference locked in band 7 far below vpre
and K_d times the bias current spread 2.98:1 over the corners and 1.8 to 2.2 GHz. With 16 fF units band 7 is
502 ps there and the spread is 2.90:1.

Bottom of the window from a 2 GHz clock
---------------------------------------

The lowest working vctrl was first taken with a 2 GHz clock, where band 7 stops passing edges at 0.28 V at
ss_hot although its line is then 1.4 ns, far longer than any lock. That raised the floor for every band and left
8% band overlap. The bottom is now found with a 1 GHz clock.

Pump replica and matching
-------------------------

One-fin replica and units gave 13% sigma of (I_up - I_dn)/I. Degenerated units of 24 to 96 fins with an 8-unit
replica gave 1.2 to 1.8%. The replica and the dump buffer are now gone: while both sides dump, the pump's own up
and down currents meet at the dump node, and the matching amplifier holds that node at vctrl by setting the up
diode current, which gives 0.3 to 1.0% over 20 seeds. slvt units held off at the gate leaked about 4 uA at
125 C, so the units are rvt. 16-fin steering switches dropped 90 mV at ss_hot, so they are 32 fins. The dump
buffer's 3 to 8 mV offset on about 20 fF of sum node had given -7 ps at icode 0 and 0.30 V.

Detector overlap
----------------

The overlap was 43, 62 and 31 ps (tt, ss_hot, ff_cold). slvt devices throughout and larger drivers gave 27 and
36 ps at tt and ss_hot. Removing the pass gate gave 24 and 32 ps but misaligned up and upb (60% more charge at
zero skew). A 16-fin PMOS that pulls each output off from the reset chain's second inverter, while the third
still resets the flop, gives 22, 29 and 17 ps.

Width skew of up and dn
-----------------------

up and dn differ in width by 1.14 to 1.33 ps against 0.5 ps. Dummy gate loads on the four pump gates gave
singular matrices and were removed. A 16/10-fin dn driver brought the skew to 0.48 and 0.77 ps (tt, ss_hot), and
a 12/14-fin up driver to 0.53 and 0.86 ps, but each raised the charge at zero skew by 60%, because the pump's
own extra up charge is partly cancelled by the wider dn. The drivers were kept as they were, with the offset row
ahead of the skew budget.

Arbiter sampler aperture and steps
----------------------------------

With matched sides the threshold at s = 0 was +2.5 ps, because the StrongARM regenerates in about 25 ps and still
accepts a data edge after its clock. 3 fF on the feedback drive node cancels it (the same capacitor on the 4-fin
input node moved the threshold 12 ps a femtofarad). Equal step capacitors gave +5.45 and -6.45 ps, since the
sampler moves more for a late data edge than for a late clock, so the feedback steps are 12 to 16% smaller.
The sampler leans about 0.35 ps towards its last decision, so the bench approaches each threshold from a fixed
side after a guard cycle.

Arbiter window over corners
---------------------------

The window row is unmet after four attempts: 128-fin starving devices with a fixed-capacitor step gave band 0
edges of 4.87 to 6.04 ps over 3 seeds; 256 fins gave an offset sigma of 0.27 ps and edges of 4.70 to 6.57 ps;
approaching the -6 ps edge from late with a resized step gave 4.83 to 6.20 ps at tt but 6.3 to 7.9 ps at
ss_hot; the line's switch ratio on the arbiter's stages left the step against the cell 1.6 times larger at ss_hot
than at ff_cold. Even a fixed share of T/8 spreads 1.22 times between 1.8 and 2.2 GHz, which leaves about
0.4 ps of the 5 to 7 ps range for offset, hysteresis and corners.

Sampling edge and its aperture
------------------------------

The first figure of 12.4 ps beyond half a cell left out the sampler's own aperture: the tap inverter delays data
by about 8 ps and the StrongARM decides 6 to 8 ps after its clock, with rising and falling data 4.5 to 6.3 ps
apart. The bench now measures both apertures under the real sampling clock. The half_cell driver went from
16/16 fins to 16/44, whose high trip point fires early on the slow falling half-cell node; 16/48 was 3 to 5 ps
early and 16/40 left 10.9 ps at ss_hot. half_cell had also drifted from the resized delay cell (its copied stage
kept 20, then 30 fF while the cell had 34 fF), so a test now compares the two.

Retiming hold after the divider moved
-------------------------------------

Clocked from the preamp on the rising edge, clk4 fell 37 ps (tt) and 51 ps (ss_hot) after the line edge, just
before the samplers change, inside the retiming flops' hold window: 8 ps of hold at ss_hot in lock and negative
over the shortest cells. The divider now runs on the falling edge of dclk through an input inverter, which gives
over 100 ps of setup and hold.

Fits at ff_cold
---------------

The operating point of the bias and eight loaded chains failed at ff_cold with nodesets, gmin and source
stepping, KLU and rshunt. Powering up with uic from .ic left the starving devices' sources at 0 V, which kicked vbp
by 0.25 V and made the delays 60% long. The fit decks now give .ic without uic, which holds the supply, the
midrail, the bias (from a bias-only operating point) and the chain nets through the operating point and
releases them at the first step. With uic, every supply node needs its .ic as well, or a capacitor to vdd starts
with the wrong charge.

Pump currents in the model
--------------------------

The model first took I_up from a DC run with the up side alone. With the new pump that starves the dump node, the
matching loop rails, and the fitted up current came out 129 uA against 74 uA down at 0.41 V (tt, icode 3), so
the model settled 4.8 ps early at 2.12 GHz and the controller never confirmed there. The model now takes up equal
to down and carries the rest in the offset from its detector run.

Loop bench against the model
----------------------------

The first transistor loop at tt started at -9.24 ps and moved the wrong way for three cycles before converging,
so a model track from the first comparison missed by 35% of the start. The model track now starts at the largest
error of the first eight comparisons, after the power-up has passed. The edge monitor's latch also powered up
set, so the loop bench pulses clear in the preset, and reset clears it in the controller.

At ff_cold and 2 GHz the model's search kept band 7, which cleared the band test by 6.7 ps in the model, but the
transistor line started 2.4 ps late, so the detector first shortened it and locked above vpre; the model track
from that 2.4 ps start missed by 49% of it. The whole line at vpre is 2 to 3% longer than eight of the model's
loaded cells (tt and ff_cold). The loop bench now presets the band below when the model clears the test by less
than 3% of the period, which keeps every start below one period as the start control needs.

The loop deck at ff_cold stopped again with "timestep too small" near 16 ns, on the kit inverter's extracted
drain node, with the 1 ps maximum step. trtol=1 with abstol=1e-10 runs through, as in the edge-monitor bench.

The arbiter bench at ff_cold stopped with "timestep too small" on the bias reference node at 8.1 ns of seed 5,
at a 2 ps and at a 1 ps step. 20 fF on that node did not help. abstol=1e-10 ran the stored deck through by hand,
but the bench's own run of the same seed, whose ramp centres differ by 2e-17 s, still stopped at the same
instant; gear integration or chgtol=1e-16 ran it through by hand. In the sign-off run seed 1 stopped the same way at
3.6 ns. With chgtol=1e-16 added to the deck, the stored seed-1 decks of that run pass at 2 ps and at 1 ps.

Runs at 0.3 fF and at the crossings
-----------------------------------

With 0.3 fF on every net, the edge-monitor bench stopped at ff_cold with "timestep too small" on the supply
branch near 18 ns, with trtol=1 and abstol=1e-10 already in its deck. chgtol=1e-16 carries it, as in the arbiter
bench, and so does a 1 ps maximum step, but chgtol made the bench take 7.5 to 9.7 core-minutes a corner against 5
to 5.5 in the sign-off run, so the deck was left as it was and that case is recorded as failed. The model's sampling deck at ff_cold met a singular matrix on a half-cell node inside gmin stepping, and
the same happened at ss_hot with 0.15 fF once rshunt was in the deck. ngspice recovers from it, so vibra.spice
now leaves out a singular matrix that lies inside a dynamic gmin stepping which completes, and still fails on any
other. rshunt=1e9 in the sampling, detector and arbiter decks of the model finds their operating points at
ff_cold with 0.3 fF and at the crossings (ss at -40 C, ff_cold with slow passives), with edges within 0.03 ps.
The model's arbiter deck still found no operating point at ss and -40 C, with rshunt from 1e7 to 1e9, more
iterations and steps, gmin 1e-10, or abstol and chgtol. ngspice names the bias reference node, but every node goes
nan in the same Newton iteration and that node is only the first free one listed: with the bias replaced by ideal
sources (a diagnostic only) the same failure names an inverter's drain, the bias alone converges, and so do one
arbiter or the first two, while the +6 ps arbiter alone fails; plain op fails on ss at -20 and 0 C too. A
.nodeset in place of the .ic, KLU and noopiter fail the same way; uic with the .ic runs, but the first step kicks
vbp by 0.12 V for 600 ps; a transient operating point from all nodes at zero fails at its first step. The deck
now takes its operating point from the end of a 100 ns transient started from the bias state that the bench
writes into include.sp, without the .ic lines and rshunt: the thresholds at tt, ss_hot and ff_cold are unchanged
and the sampler edges move by under 0.04 ps, and the model runs at ss and -40 C.

At ss and -40 C band 7 below vpre passed a clock at one of the model's five cell points only. Its history edge
had not settled within half of the 500 ps period, and the settle check took the lower of the input's and the
output's minimum where both must be low. The cell runs now use an 800 ps period and check both nets.

At ff, 125 C and 0.665 V the delay line still passes a clock at 0.10 V, the foot of the bottom search. The
window's bottom is fixed at 0.15 V there, so the bench now takes the foot as the bottom when it lies below that.

The self-test bench's one correction step left the line 9 to 14 ps early at ff_cold with slow passives, and the
step went the wrong way, since the mean line error included the first cycle after release, a cell off. The bench
now steps up to three times on the median error.

Arbiter offset across the reference period
------------------------------------------

The offset was 2.44 ps at ss_hot, set by band 7 at 0.95 GHz, and every band-7 seed sat 1.0 ps above the same
seed's band-0 figure. It followed the reference period, not the band: band 0 at 0.95 GHz read 1.85 ps and band 7
at 2.2 GHz 0.85 ps. For a data edge a few ps after the clock the sampler starts to decide late, the data edge
then turns off its reset input and leaves the low latch node near 0.2 V, and the midrail side turns the decision
over 45 to 750 ps later. The threshold sat where that time equals the clock's high phase, half a period. The
restoring inverter on the reference side is now a NOR gate whose second input ends the sampler clock after a
timer (one fin discharging 6 fF, a 61 to 145 ps pulse), with the same gate, its end input held and a dummy timer
on the feedback side, and step capacitors 8% larger. The worst of 20 seeds is 0.82, 1.15 and 0.83 ps (tt,
ss_hot, ff_cold). An AND gate after the old inverter grew the steps by 4 to 11% and moved the tt window edge
out, and a one-inverter timer from the starved node began to end the pulse before the clock edge on slow ramps.
The offset sigma is now 0.44 ps at tt and 0.64 ps at ss_hot against the plan's 0.4 ps (0.33 and 0.68 before);
the sampler with the midrail and the input buffers give 0.25 and 0.26 ps of it at tt.

The same change is the fifth attempt at the window row: the window edges moved from 4.74 to 7.79, 6.21 to 12.62
and 3.33 to 6.72 ps to 4.81 to 7.72, 5.31 to 12.51 and 3.33 to 6.32 ps. Feedback step capacitors 5% and 8%
smaller mend either the largest edge at ss_hot or the least at ff_cold, never both.

Arbiter bench time
------------------

The arbiter bench took 17.5 to 20 core-minutes a corner with the chgtol deck. The window-select sources put two
breakpoints 1 ps apart into every cycle, each restarting ngspice at 0.1 ps steps, and the 2 ps maximum step with
trtol=1 made the quiet part of each cycle as costly as the edges. The sources now change only where the setting
does, the deck keeps the default trtol with a 20 ps maximum step, guard cycles come only before a ramp from the
other side, and band-7 ramps start from the seed's band-0 shift with 4 points. That gives 7.9, 8.1 and 9.8
core-minutes (tt, ss_hot, ff_cold), with 56 of 60 band-0 thresholds identical to the old deck's at ss_hot and
the rest one 0.5 ps step apart. Default chgtol and trtol 15 stop at power-up on the bias reference node, and
vntol=1e-5 or KLU saved under 2%. The bench does about 1250 Newton iterations per reference cycle over 94
transistors and 680 cycles a corner, and the pulse circuit costs about a third more per cycle. At ff_cold a step
cut to 2e-17 s wrote two equal times at the default 9 digits, so both arbiter decks set numdgt=15.

Spacing bench time and settling
-------------------------------

Each seed of the spacing bench powered the line up from zero and ran four periods at a 1 ps step, 9.3 to 11.0
core-minutes a corner. One nominal power-up now runs 4.5 periods; every seed starts from its state, held through
the operating point with .ic and no uic, with the bias and midrail moved by the seed's own offset from the
nominal bias point, runs at a 1.5 ps step, stops at p360 of its second pass, and the band search takes two
staircases of two bands. A 2 ps step collapsed on the bias reference node at ff_cold and moved edges by 0.07 ps
at tt, and measuring each seed on its first pass left 0.04 to 0.2 ps of the nominal history in it. The old third
pass after power-up had not settled either, since the power-up kicks vbp by 0.2 V and the bias takes about 1.5 ns
to recover: checked against runs continued to five passes, the old figures erred by up to 0.18 ps at ss_hot and
the new by up to 0.045 ps. So the worst spacing error moved from 1.65, 1.62 and 1.93 ps to 1.73, 1.54 and
1.94 ps (tt, ss_hot, ff_cold), and the low-current case (ff_cold, 1.8 GHz, band 0) from 9.26 to 7.64 ps, which
needs four launches because its seeds' lines run up to 1.33 periods.

Controller setup at the slow corner
-----------------------------------

The first pass of the controller through the flow routed clean but missed setup at the slow corner by 39 ps at
550 MHz (flow bench, layout, 5% derate). The path ran from late, which arrives half a cycle after the capturing
edge, through a 16-bit sum of the window pairs (a chain of half adders) to the lock confirmation and the
wrong-word counter. A running count of the ones in the pair history, kept beside it and updated by the bit that
enters and the bit that leaves, gives the same confirmation with a 5-bit add, and the slow corner then kept 48 ps
with the register port's read path (addr to rdata, 40% and 30% of the cycle given to the host) as the worst path.
The controller's bench gives the same 25 cases and the same lock times.

Flow bench time
---------------

The flow bench takes about 7 core-minutes (one core), against the plan's 6 for a bench, and its fault as much
again. Four fifths of it is routing: the detailed router's pin access takes 40 s, its first pass 75 s and each of
the two or three passes that clear the violations 40 to 70 s, and the first pass leaves 170 to 300 violations at
every floorplan tried. A lower placement density (0.60 to 0.50) left 172 violations against 189 and the same
7.0 core-minutes; the global router's layer adjustment from 0.25 to 0.45 left 182 and 6.3 core-minutes; a core
utilisation of 55% in place of 40% left 305 and 6.9 core-minutes and cut the setup slack at the slow corner from
48 to 26 ps. The product keeps 40% and 0.50 with the stock global-routing settings.

With the flow's tools on four threads the detailed router's wall time fell from 5.8 to 2.1 minutes and the bench
from 10.0 to 5.7 and 6.1 minutes in two runs, but its CPU time stayed at 10.0 to 10.5 core-minutes (flow bench,
layout, before and after the analog outputs were constrained). Two runs on four threads gave the same routed
layout, byte for byte.

Bandwidth at the crossings
--------------------------

The trim table holds 30 to 60 MHz at the three corners but not at three crossings (25.4, 26.2 and 80.4 MHz; see
Crossings). Writing a = N (I_unit / I_cell) eta (T g / C_loop), with N the pump units, I_cell and g the current
and transconductance of one starving device at the lock vctrl, and eta = K_d I_cell / (T g) the share of the cell
delay that the starving current sets, the pump already tracks the cell current (I_unit / I_cell 6.2 to 7.4e-3
everywhere) and the band the search picks already carries R C and device speed; eta separates the points, 0.76
to 0.92 at -40 C and 0.41 to 0.63 at 125 C, lowest near the window top (model bench fits and DC runs, schematic).
At one code band 1 spans 2.42:1, band 6 2.02:1 and band 7 2.06:1, against the window's 2:1, so no table of one
code a band holds them. Four attempts, none kept:

* vpre lowered from 0.69 to 0.59 vdd with a trim chosen over corners and crossings (model only): at best 28.4 to
  62.5 MHz at 0.63 vdd, where the lock margin to the window bottom at ss_hot falls to 55 mV (48 mV at 0.61 vdd,
  against 50). eta follows temperature more than the lock's place in the window.
* a pump unit from its own high-threshold V-to-I (nmos_sram, 256 fins on 10 kohm), rising when hot (schematic fits
  at the three corners and three crossings): 34.3 to 53.4 MHz after a trim over all six, but at 125 C near the
  window top the up side cannot source the 13 to 16 uA unit, the matching amplifier rails, the detector offset at
  the 2 GHz lock becomes +8.7 ps at ss_hot and +9.6 ps at ff, 0.665 V, 125 C, and the controller's sweep locks
  nowhere there.
* the loop gain made free of the passives, C_loop held fixed and then the pump scaled against rscale (model only):
  0.90 and 0.87 of the window at the worst band, worse than today, since the band found already carries R C.
* an rvt pump reference (1024 fins on 20 kohm) with the fixed group raised from 5 to 8 units: 32.2 to 52.5 MHz at
  all six cases in the model, but the pump bench at ss_hot gives a pump offset of 4.75 ps against 4 (3.38 today)
  and a mismatch error of 4.63 ps, since the lower unit current moves the matching amplifier's output and its
  systematic offset grows with a gain of only about 8.

Holding the crossings needs a pump whose matching holds over about 2:1 of unit current at 125 C up to the window
top, a cell whose delay the starving current alone sets, or a trim the controller sets from a loop-gain
measurement in place.

Loop bench time
---------------

The loop bench took 17.8 to 20.4 core-minutes a corner in the sign-off runs against its 20, for 79 to 85 cycles
at a 1 ps step, about 13.4 CPU seconds a cycle with every core busy and 15 on a machine loaded further. A 2 ps
maximum step stops at power-up at ff_cold ("timestep too small" at 0.62 ns on the kit inverter's extracted drain
node) with trtol=1 and abstol=1e-10 in the deck. vntol=1e-5 saved 1.6% of the Newton iterations on a 2.5 ns
piece. KLU, and saving only the written vectors (800 to 33 MB), were kept; waveforms move by under 0.4 uV. A
shorter run cuts the time in proportion to the cycles but reads the tail of the settling: the static error is
the mean over the 32 cycles after the model's settling and an 8-cycle margin for the transistor loop's lag, and
at ss_hot and ff_cold the error still drifts by 0.005 to 0.01 ps a cycle there. Averaging 8 cycles in place of
32 (55 to 61 cycles, 14.9 to 16.8 core-minutes) moved the static error by +0.06 ps at ss_hot and ff_cold, and
dropping the margin alone (71 cycles at ff_cold, 21.4 core-minutes on a loaded machine) by +0.08 ps, with a
ripple of 0.24 ps against 0.17 in the averaged cycles. Neither was kept. The power is now averaged over the 32 cycles, eight
whole clk4 periods, where it took 31 before.

Self-test margin at the crossings
---------------------------------

At ss, 0.665 V, -40 C the self-test margin was 7.63 ps against 10 (words right). The single-ended input pair
(tap_b against the midrail) works near threshold there and its current is strongly convex: a falling tap was
decided 3.8 ps after it crossed the reference, where at ss_hot the same decision came 2.6 ps before, so the fall
aperture moved from -5.79 to -1.26 ps and the falling-edge sampling point sat 5.8 ps late (hand copies of the
sampler check deck at band 0's lock at 2.2 GHz). Three attempts:

* a differential pair on the tap's inverse and double inverse with 1-fin inverters (aperture deck only): the
  fall aperture moved 7.4 to 10.5 ps ahead of the rise and the falling sampling point still spread 3.4 ps over
  the corners and the crossing, against 4.3; 2-fin first inverters made the deck's operating point fail at
  ss and -40 C.
* the same pair with 3/3/1/1 fins and the half cell's driver at 16/44: 12.97, 13.45 and 10.92 ps at tt, ss_hot
  and ff_cold (the fall side early at ff_cold, binding at ck180) and 12.82 ps at ss and -40 C.
* the same with the driver at 16/38, the sampling clock about 1.4 ps later: 13.13, 11.89 and 12.40 ps at the
  corners and 12.87 ps at ss and -40 C, the crossings with passives at 11.8 to 13.3 ps, every word right (self-
  test bench, schematic). What is left is the line's own duty distortion, falling tap edges 3 to 5 ps early at
  ss_hot and about 1 ps at ff_cold, which the sampler cannot see.

The third meets the row at the crossing in the self-test bench, but it changes the sampler that the arbiter and
every bench loading the taps share (the arbiter's thresholds at ss_hot move by one 0.5 ps step), leaves the
midrail reference and its static current with nothing to serve, and needs every bench, both studies and the
sampler fault redone; it is not in the product yet. No sampling point reaches 10 ps at 45 and 55% duty: in lock
tap k rises at k c and falls at k c + D T, so falling edges sit a fraction frac(8 D) of a cell c past the rising
ones; at 47 and 53% the free span (0.24 c, 0.76 c) leaves 0.26 c (14.8 ps at 2.2 GHz) at its centre, at 45 and 55%
the span (0.4 c, 0.6 c) leaves 0.1 c (5.7 ps), and a point serving both pairs is at best 0.12 c from an edge.
Meeting 10 ps there needs a word that does not depend on the reference's falling edge, such as a duty-cycle
corrector ahead of the line.

Spacing at low current
----------------------

At ff_cold, 1.8 GHz and band 0, a state the band search never keeps but a host can force, the worst spacing
error is 7.64 ps over 20 seeds, cell sigma 1.88 ps. vctrl 0.26 V puts the bias reference in weak inversion, so
the starving devices run at about 5.7 uA a fin with gm/Id of 16.8 (nmos) and 14.5 /V (pmos), and a one-cell
sensitivity deck gives 1.01 ps of static cell sigma (the stage-1 nmos 0.60 ps/mV, the stage-2 pmos 0.43 ps/mV).
The rest is a pattern: with no mismatch at all the line already spaces its taps -3.3 to +1.9 ps apart, from
6.5 mV of kickback ripple on the 100 fF that decouples vbn and vbp, and each seed's bias offset moves its line
to 0.82 to 1.32 periods at the bench's fixed vctrl, so the pattern changes from seed to seed. At a fixed current
in moderate inversion more fins at the same length gain nothing (sigma of I/I 23.0e-3 at 120 fins, 23.2e-3 at
240); a longer device does, and degeneration would need about 90 ohm, 125 mV at the ff_cold stage current. Three
attempts (spacing bench's low case, schematic):

* 1 pF on vbn and vbp with four times the diode fins: 3.47 ps, cell sigma 1.25 ps; the pattern falls to +-0.8 ps
  but the 120-fin devices' own mismatch is left.
* that with each starving device a stack of two 240-fin devices: 3.05 ps, cell sigma 0.80 ps; four times the gate
  area doubles the kickback.
* the stacks with 2 pF on vbn and vbp and eight times the diode fins: 2.43 ps, cell sigma 0.72 ps, and 1.14 to
  1.18 ps at the normal case of the three corners, range and overlap rows met. It adds about 2.0 mW of bias
  current at tt to the loop's 3.9 mW, slows vbp's settling at ss_hot from 0.98 to 1.39 ns, takes the spacing
  bench to 6.6 to 6.8 core-minutes and moves the lock bands and K_d, so the pump, arbiter, model and loop would
  all change; it is not in the product, which keeps the case listed since the search never holds it.

Diffusion loads slowed band 0 past the band test
-------------------------------------------------

With source and drain diffusion on every device (81 nm of junction perimeter a fin, see the datasheet's
conditions) band 0 at vpre grew from 391 to 465.6 ps at ss_hot (delay-line bench, schematic), past the 448.5 ps
that the band test at 2.2 GHz allows, so range_high fell to 2.12 GHz. Each cell node carries the drains of 256
switch fins, about 9 fF, on top of its 34 fF capacitor. The fixed node capacitor became 28 fF in the delay cell
and the half cell, which gives 422.1 ps and 2.34 GHz at ss_hot with the other range rows met.

Sampling edge late after the diffusion loads
--------------------------------------------

With the line's capacitor at 28 fF the half cell (a copy of the cell's first stage) kept its ratio to the cell,
but the driver and the samplers' own decision slowed with their diffusion, so sampling came 2.5 to 3.4 ps after
half a cell at 2.2 GHz in band 0, and the least margin was 9.22 ps at tt and 8.94 ps at ss_hot (self-test bench,
schematic) against 10 ps. The half cell's capacitor became 22 fF: margins 11.26, 10.50 and 13.69 ps.

Edge-monitor step collapse with the diffusion loads
---------------------------------------------------

The edge-monitor deck stopped with a time step of 2.5e-24 s at tt and ff_cold at an instant where the nine kit
inverters that drive word and late switch together, whatever the solver (gear, rshunt, itl4 and abstol 1e-9 were
tried at tt, abstol 1e-9 at ff_cold). The kit cells' extracted supply and drain resistors of a few tens of
milliohm leave nodes with no capacitance behind a stiff source. The supply now reaches vdd through half an ohm,
with abstol 1e-9, and the bench runs at every corner with its rows met (abstol 1e-8 alone also ran, at ff_cold).

Operating point found by source stepping read as a failure
----------------------------------------------------------

The self-test decks find their operating point by source stepping (rshunt and no gmin steps). With the diffusion
loads the first attempt met a singular matrix at tt and ff_cold before the stepping completed, and the log check
refused the run as it refused any singular matrix not cured by gmin stepping. A singular matrix that a completed
source stepping cures is now treated as gmin stepping is, with tests for a completed, a failed and an unfinished
stepping.

Pump offset after the diffusion loads
-------------------------------------

With the diffusion loads the pump bench's zero-skew offset rose to 6.96, 14.67 and 5.36 ps (tt, ss_hot, ff_cold)
and the worst of 20 seeds to 6.27, 10.14 and 4.70 ps. Short decks at tt, code 7 and 0.45 V split the 0.65 fC of
net up charge a cycle: 0.47 fC without the detector's diffusion, 0.27 fC without the pump's. The up and dn gate
signals crossed near mid-rail, so both switches of a pair were off for 3 to 5 ps at each edge, and down_sum,
which carries the junctions of every enabled down unit, fell 17 to 18 mV and recovered with a 50 ps time constant,
longer than the pulse. The switch pairs are now driven make before break (the steering switch turns on before
and off after its dump partner), the down units are 24 fins at the same density, the enable switches are halved,
the up switches are 28 fins, and the detector's reset path is shorter (overlap 21.5, 28.8 and 16.5 ps). Tried and
dropped on the way (worst offset tt / ss_hot / ff_cold): 64-fin switches with the old drive, 5.36 ps at tt; dense
down units with the old drive, 4.63 / 10.87 / 3.27 ps; a reset NAND fed from the split nodes, overlap varying
1.4 ps with vctrl; rvt reset devices, worse overlap ratio; a stronger upb skew, -6.40 ps at ss_hot; a milder one,
+3.0 and +3.2 ps at tt and ff_cold.

Pump matching loop slow mode
----------------------------

A transistor loop at ss_hot and 1.8 GHz drifted 0.05 ps a cycle after 76 comparisons. The pump's matching
amplifier stored its correction on a 5 kohm and 4 pF zero, about 29 ns at ss_hot, and gave it back over tens of
ns while the dump node sat 10 to 30 mV off vctrl (a fit to the loop gave 36 to 37 ns, 16% of the step). A closed
deck with the real detector, pump and bias and a behavioural line showed the same creep. The amplifier now has
four times the tail with 128-fin mirror loads, a 40 kohm and 0.1 pF zero, and a dump capacitor that adds
0.2 to 1.6 pF with the code so its loop gain holds at every code. A 10 fF compensation with no zero oscillated at
tt and ff_cold; an 8-fin tail with 32-fin mirrors doubled the dump offset; 10 kohm and 50 fF with a fixed dump
capacitor rang at ff_cold; 40 kohm and 0.1 pF with a fixed dump capacitor oscillated at code 15. After the change
the ss_hot 1.8 GHz loop drifted -0.002 ps a cycle over its last 40 cycles.

Matching amplifier held on vctrl
--------------------------------

The matching amplifier's gain is only about 12 at 0.3 V, where its output sits near 96 mV below its mirror level,
so the dump node sat 7.7 mV above vctrl at ss_hot, code 0 and 0.3 V. A PMOS converter at the mirror's density
(128 fins) into a 15:16 NMOS mirror held the dump within 0.5 mV of vctrl at every corner, code and end of the
window, settling within 2% in 11.1 ns or less, but the charge left by the switch path then showed alone: the
zero-skew offset at code 0 and 0.3 V became +4.89 ps at tt and +5.58 ps at ff_cold (pump bench with the make
before break drive), against 2.42 and 2.72 ps with the old converter, whose offset partly cancels it. Mirror
ratios of 18 and 20 to 16 moved those to 4.47 and 5.28 ps. That converter is not in the product. The old
converter's 2 kohm resistor left -4.04 ps at ss_hot, code 0, 0.3 V; 1.9 and 1.8 kohm gave -4.21 and -4.38 ps,
so the resistor went the other way, to 2.2 kohm.

Arbiter aperture after the diffusion loads
------------------------------------------

With the diffusion loads the arbiter's nominal threshold moved to +1.1 ps at tt with its 3 fF aperture capacitor.
At 4.5 fF it was +0.1, -0.4 and +0.6 ps (tt, ss_hot, ff_cold), and the worst of 20 seeds at ss_hot was 2.15 ps
against 2 ps: a capacitor's delay follows cscale and swings 1.78:1 and 0.53:1 of its tt value at the extremes,
where the sampler's own aperture needs 1.6:1 and 0.72:1, and a gate load alone swings too little (1.3:1 and
0.8:1). The correction is now 4 fF with an 80-fin pmos gate load, the input buffers are doubled (their mismatch
0.42 ps down to 0.24 ps rss at ss_hot) and four midrail copies set the sampler's threshold. The nominal threshold
is +0.1 ps at every corner, and the sampler itself leaves about 0.45 ps of sigma. The window's steps had shrunk
about 1 ps in band 0, so the step capacitors grew by 25%, which brought the model's lock confirm back.

Model's line and pump
---------------------

Eight band chains on one bias were not why the model's line read short: at tt one chain a bias gave the same
delays to 0.1 ps. The fit cell lacked the taps on its input (1% short), measured one isolated edge (0.2% short
at tt, 4.45% long in band 7 at ss_hot) and differed from the delay-line bench's loading after it (up to 0.9% in
band 7). The fit cell is now loaded exactly as that bench loads it and timed on the third edge of a running
clock. The pump's charge per comparison taken with vctrl on its capacitor drifted up to 40 mV apart between the
three skews, so it is taken with vctrl held at the lock point. A 4 ps maximum step moved band 0 by 0.25%.

Loop bench resume at the cap
----------------------------

The loop deck pauses every cycle with stop when and resume to test its own settling. A resume after the
transient has reached its stop time starts the transient again from zero, which happened once at the cycle cap.
The deck's checks now end half a cycle before the cap.

Model's settling rate against the transistors
---------------------------------------------

Measured from release, the model settled at 0.0929 of the error a cycle at ss_hot (band 0, icode 12, a -76.4 ps
start) where the transistor loop settled at 0.1167, and at 0.1033 against 0.1157 at tt, so the agreement row read
20.41% at ss_hot. The charge per cycle on transistors grew from 1.0 to 2.7 times the pump's fitted charge as the
error fell, while the pump's up gate swung 110 mV and recovered over about 20 cycles. The matching loop holds the
dump node at vctrl, so it must move the dump capacitor (3.4 pF at code 12) with every vctrl step by unbalancing the
up current, and the up current reaches vctrl while up and dn overlap. A 10 mV vctrl step draws that charge at the
three or four comparisons after it, 151 fF a volt in all at ss_hot and code 7 (109 fF at tt, 83 fF at ff_cold),
which cuts the 1.2 pF loop capacitor by 13 to 19%. The pump was left as it is: its motion response is now measured
in the model bench, as a fourth pump in the charge deck whose vctrl steps, scaled with the code's units, and taken
into the model's loop. On the transistor tracks of the sign-off run of bacc1c9 the model then settles at 0.1158 at
ss_hot and 0.1145 at tt (agreement 2.8% and 2.6%). The loop gain that the old model gave was 15 to 25% low, and
the bandwidth at ss_hot reached 64 MHz on the old trim table, so the table was regenerated and moved down by up to
three codes (12, 15, 5, 6, 4, 1, 2, 2 to 9, 12, 5, 5, 3, 1, 1, 1). With it the loop bench gives 2.79, 2.02 and
4.61% at tt, ss_hot and ff_cold at 2 GHz, and 2.1 to 6.6% at 1.8 and 2.2 GHz (``make loops``).

Preset from a drained vctrl
---------------------------

From a drained vctrl (0 V) the line stood 3.17 ps (tt) and 10.57 ps (ss_hot) from its vpre delay at the first
band vote, against the 2 ps budget. The drained 1.2 pF loop capacitor shared the 1 pF reservoir on vpre, and
both recovered through the divider's 1.5 kohm (1.8 kohm at ss_hot) and a 16-fin preset switch, about 5 ns a time
constant, so 16 ns after the drain vctrl was still 19 mV low at ss_hot. In a deck of divider, switch and
capacitor alone at ss_hot it was 36 mV low at 16 ns, and 1.5 mV low with half the divider resistance (200 uA),
a 0.5 pF reservoir and a 32-fin switch, which is the change taken. vpre keeps its ratio. The loop bench then gives
0.085, 0.214 and 0.029 ps at tt, ss_hot and ff_cold at 2 GHz, and at most 0.33 ps at 1.8 and 2.2 GHz.

Missing reference lost to a register write
------------------------------------------

The controller took the synchronised rising edge of missing as a one-cycle event, and a control write on the
same clk4 edge (a restart, or the disable of a disable and enable) took priority over it. The event was dropped,
so clear_missing never pulsed, missing stayed set, and the lock pin and the status register read 0 on a locked
loop until reset (logic bench, model with the controller RTL, 600 cycles after the reference returned). The event
now sets a flag that is cleared only on the edge that sends clear_missing, and the sequencer acknowledges the
flag, so a write on that edge delays the acknowledge by a cycle. lost is taken from the state at the event. A
case writes control on each of the first six edges after missing rises, with a restart and with a disable and
enable, and lock returns in every one.

Controller outputs to the analog part
-------------------------------------

Every output had 30% of the cycle as output delay and a 2 fF load, so nothing timed wsel against the one
reference period in which the arbiter uses it, and band[2] was routed with a BUFx2 output buffer into about
100 fF of switch gates. Timed with the loads from the netlists, the old layout gives band[2] a 753 ps edge and
band[1] 378 ps at the slow corner against the libraries' 320 ps, and overloads band[2]'s buffer by 5.4 fF. The
constraints now carry each analog output's gate load and time wsel, icode and start to 417 ps after the clock
edge. The repair then drives band[2] from a BUFx6f and band[1] from a BUFx3 (267 and 253 ps edges in a run of
the flow before the missing flag), and in the sign-off run of a clean clone of d23e3e5 wsel[0] is the worst setup
path of the block at 550 MHz, 50.3 ps inside its window (flow bench, layout, slow corner).

Arbiter buffers against the fixed tap capacitor
-----------------------------------------------

The arbiter's input buffer now loads every tap, and the delay cell's fixed output capacitor Cf2 was lowered by the
buffer's load so that the tap's total stays the same. Against plain capacitors on one loaded cell, the buffer's 128
input fins load the tap like 7.4 to 7.9 fF at tt, 6.7 to 7.2 fF at ss_hot and 8.5 to 9.1 fF at ff_cold (band 0 at
vpre, the 2 GHz lock and band 7, schematic), while Cf2 follows cscale (1.0, 1.2 and 0.8). No single value keeps the
line within 0.3% of its former delays at both tt and ss_hot. At 20.8 fF the tt figures moved by 0.24% at most, but
ss_hot ran 1.5% fast (lock vctrl 0.3541 V against 0.3597 V), the sampling clock landed later against the cells,
and the self-test margin at ss_hot fell from 10.50 to 9.38 ps (delay-line and self-test benches, schematic, runs
of this change on fb015bf). Cf2 is now 22.4 fF, matched at ss_hot, where the range and self-test margins are
least. The self-test margin there is 10.20 ps, and the line runs 1.3% slow at tt and 3.1% slow at ff_cold in
band 0 at vpre. Holding tt as well stays open, because a capacitor that follows cscale cannot stand in for a
gate at every corner.

Arbiter buffer mismatch
-----------------------

The arbiter's input buffer (64n/64p lvt fins, then 32/32) was sized for about 0.09 ps of delay σ against a
15 mV/ps tap edge. At the 2 GHz lock the taps rise at about 10 mV/ps, and the buffer's delay σ is 0.175, 0.189
and 0.156 ps at tt, ss_hot and ff_cold (the spacing bench's 20 seeds of the line, nine buffers each, rising
edges, schematic). The σ between the reference and feedback buffers, which the zero calibration cannot remove,
is then 0.255, 0.279 and 0.220 ps against the 0.15 ps that the arbiter may keep after that calibration. With the
same input fins, a 72n/56p first stage gave 0.152 ps against 0.161 ps on the rising edge but 0.160 against
0.152 ps on the falling one, and a second stage of 16 or 48 fins gave 0.175 and 0.160 ps (20 buffers on
separately loaded taps, one seed, tt), so no split of the same load does clearly better. Meeting 0.15 ps would
take about 2.7 times the input fins, some 20 fF of gate on every tap, which is nearly all of Cf2 and would
widen the corner spread of the previous entry in proportion. This stays open.

Arbiter as a calibrated comparator
----------------------------------

The five recorded attempts at the window (entries above) are one architecture, a capacitor step on a slow starved
node, whose step does not follow the cell: 1.6 to 1.9 times larger at ss_hot than at ff_cold in the bands the search
keeps, plus 0.8 to 1.7 ps of slope conversion. The arbiter was rebuilt as a comparator that the controller
calibrates against the locked line: K = 9 + kcode identical stages on the reference side are trimmed until they
match one cell (ck_ref against ck_cell, T/8), so one stage is T/(8K) at every corner and band, and the offset is
zeroed with ck_ref on both inputs. The old leaf's entries stay above as its record.

Arbiter stage too slow to be the window
---------------------------------------

A starved inverter and its restoring inverter, with 16-fin switches and no node capacitor, took 7.3 ps at tt at
full current (a chain of six such stages, tt, schematic), so no trim of one stage can make it 5.8 to 6.3 ps, and
less so at ss_hot (15.4 ps with 3 fF on the node). The window is therefore a stage's excess over its own
full-current state: every stage has a bypass device beside its starving device, both chains are twelve identical
stages, normal mode starves stage 1 of one side, and calibrate mode compares K starved reference stages with K
full-current feedback stages.

Arbiter chain lost its low phase
--------------------------------

With a 4-fin pull-up the untimed rise of a stage took 24.3 ps at tt and 37.6 ps at ss_hot against a timed fall of
10.8 and 15.4 ps, so each stage cut the low phase by 13 to 22 ps. At ss_hot the pulse timer's gate stayed high,
the timer never recharged and the sampler clock stopped (late held 0 at every skew). The pull-up is now 16 fins,
whose rise is 1.4 to 1.9 ps faster than the timed fall at every corner (stage chain deck, schematic).

Arbiter stage selected by moving its starving gate
--------------------------------------------------

The first chains selected a starved stage by switching its starving gate from vdd to the trimmed bias through a
4-fin transmission gate and 20 fF. A gate changed 100 ps before the edge had not settled, so the window stage read
4.6 ps where the calibration had set 6.25 ps, and a ramp of none after wsel1 read late at -0.75 ps. The starving
gates now stay on the trimmed bias, and a bypass device whose gate swings rail to rail gives the full-current
state.

Arbiter trim switching kicked the line's bias
---------------------------------------------

Switching the step trim's legs on and off coupled through their gates into vbp, which the bias block restores in
about a nanosecond, so the calibrate-mode timing one cycle after a code change was 0.3 to 1.6 ps off the next
cycle's (tt, schematic). Every leg now conducts at every code and is steered into the stages' diode or a dump
diode of the same size.

Arbiter offset trim's top bit
-----------------------------

The offset trim's 80-fin top bit on a 4-fin line driver moved the feedback side by 0.41 ps less than bits 0 to 3
together (code 15 to 16, zero mode, tt), because its line bounced further under the edge. The line drivers now
scale with their bits' units; the zero-mode timing then steps 0.21 to 0.24 ps a code with no reversal (tt).

Arbiter sampler hysteresis
--------------------------

The zero-mode flip lay 0.45 ps apart when approached from early and from late (tt, nominal). Changing the midrail
reference to an 8-fin diode pair changed no decision; buffering the StrongARM's latch nodes before a NOR latch,
so that the held decision no longer loads either side, brought both approaches to the same code (0.22 ps steps).
The arbiter has its own sampler leaf for it; the self-test samplers keep the NAND latch.

Arbiter offset and the source legs
----------------------------------

With 16-fin legs and the 2-fin sampler pair the untrimmed offset at ss_hot ran from -1.14 to +2.03 ps over five
seeds. Zeroing the mismatch of one group at a time in seed 5 moved the pin timing by 0.59 ps for the legs,
0.25 ps for the arbiter's own gates and 0.18 ps for the input buffers, and the sampler's threshold held the
remaining 0.8 ps (arbiter deck, ss_hot, schematic). The legs are now 32 fins and the sampler's pair 8 fins behind
a 4-fin input inverter.

Arbiter edges read from zero skew
---------------------------------

Both chains run on the one trimmed bias, so their edges disturb each other: the sampler-pin timing moves about 6%
less than the input skew, and window edges taken from pin timing at zero skew read 0.3 to 0.4 ps wider than
decision ramps at the nominal codes (tt and ff_cold, schematic). The bench measures each setting at the skew of
its edge, where the two agree within the ramps' 0.25 ps steps.

Arbiter stage 1 against the chain
---------------------------------

Stage 1 was driven by a 24-fin inverter and carried no leg, while every later stage is driven by a 16-fin
restoring inverter that also drives a leg, so stage 1's excess was 0.2 to 0.3 ps above the calibrated mean and
the window edges read +6.62 and -6.25 ps at tt with K = 10. The chain inputs are now 16-fin inverters with a
leg's input on their node, as every stage sees.

Loop and model bench time with the calibrated arbiter
-----------------------------------------------------

With the calibrated arbiter in the top level, the loop bench took 39.1 core-minutes at tt (1436 s for the 111-cycle
main run, 437 s for the drained run, 474 s for the fits) against its 20, and the model bench 9.6 core-minutes
against its 6 (schematic, runs of this change on b6bfa90, with a load of 4 to 7 on the eight cores). The sign-off
run of a clean clone of d23e3e5 took 10.6 and 4.1. The arbiter's own share was measured on the loop deck's first
8 ns, run twice side by side with nearly the same time points: 268 s with the arbiter and 174 s with late tied low, so
the arbiter makes each loop time step about 1.5 times as costly. In the model bench the arbiter's three skew ramps
at the reset codes take 104 s, where the three copies of the earlier arbiter took 28 s in an earlier run on the
same loaded machine. Most of the rest is likely the machine's load, which can double a bench's time, but that
share was not measured. This stays open until a sign-off run gives the times on an unloaded machine.

Loop bench time by its parts
----------------------------

The drained run now goes beside the main run, each on one thread in its own folder. It saves its wall time, 8.8
minutes at tt and 12.5 at ff_cold, but no CPU, so the bench stays at 42 to 59 core-minutes a corner against its 20
(loop bench at tt and ff_cold on 6dd70de and on the change, a load of 4 to 7 on the eight cores). The main run's
cost is device evaluation, about 92% of it at 5.6 to 6.2 us a FinFET and Newton iteration at every corner. Its
control (a pause, twelve measures and a resume every cycle), its output and its options took under 1 s of its
1770 s. A cycle costs 13.7 to 16.7 s at tt and 16.2 to 23.7 s at ff_cold, where the truncation control rejects
14.6% of the steps against 1.3% at tt. With 108 to 115 cycles a run, a main run under 20 minutes needs about 1,000
FinFETs at tt and 740 at ff_cold, where the top level has 1281. A drained run as a bench of its own was not taken,
because it would repeat the fits (about 540 s) for its band and vpre. Not tried: starting the main run from the
settled state of the held pump, which the product reaches after its preset and band search, so that fewer hold
cycles are simulated.

Arbiter power
-------------

Measured on its own supplies at tt (``benches/arbiter_power.sp``, the line held at the tt lock vctrl, schematic),
the arbiter with its tap buffers took 1.21 mW: 0.44 in the tap buffers, 0.09 in the source legs, 0.10 in the
chains, 0.05 in the sampler and timer and 0.52 in the bias, the trims and the decode. Dummy buffers of their input stage
alone on the taps that feed no arbiter input cut the tap buffers to 0.11 mW (0.88 mW in all), but in the CI run of
a clean clone of 9c5494a the self-test margin at ss_hot fell from 10.18 to 9.69 ps (2.2 GHz, band 0, ck225),
under its 10 ps row, so the dummies are whole buffers again and the self-test bench gives 10.18 ps there. A step trim at half a fin's current a unit with no dump diode, its
diode at 7:8 and no capacitor on the trim node cut the bias to 0.16 mW (0.515 mW in all), but it doubled the spread
of the calibrated stage at ff_cold, whose upper window edge moved from 6.59 to 7.29 ps (arbiter bench, ff_cold,
20 seeds). A buffer second stage at fanout four moved the nominal chip's wsel0 edge 0.11 ps lower and was
reverted. A step trim back at one fin a unit, with the 7:4 diode and the trim node's capacitor but still no dump,
gives the window 5.12 to 6.47 ps at ff_cold; it was built after the sign-off run named in the datasheet and is not
in the product yet. The 0.5 mW budget is not met: with whole dummy buffers the arbiter takes 0.845 mW at tt (the arbiter power deck on 5f66a50, vctrl held at the tt lock).

Arbiter bench time and its numerical error
------------------------------------------

The arbiter deck ran at trtol 7, which moved the pin timing through the starved stages by up to 0.31 ps in normal
mode and 0.62 to 0.69 ps in calibrate mode against a converged run (reltol 1e-5, trtol 1), and pulled the window
edges in by 0.2 to 0.3 ps. The first zero-mode cycle after a normal cycle also read 0.54 to 1.11 ps low, which had
set the tt offset figure through seed 1, and a step curve read on its second cycle after a change kept up to a few
ps of the change. Every cycle that the bench reads now runs at trtol 1 inside a window around its edges and its
sampler clock, and at trtol 20 outside; a guard cycle follows each mode change; the controller's offset search
runs in the deck itself. The bench then took 16.5, 13.5 and 20.9 core-minutes (tt, ss_hot, ff_cold, on the netlist
before the device cut) against 20.6 at tt before, still over its 10. Tried without a gain: operating points from
saved node sets (Newton failed from another mode), trtol 50 between windows (3%), a 10 ps maximum step (4%, with
0.009 ps of timing moved), reltol 3e-3 between windows (singular matrix), gear integration (1.07 ps of calibrate
error) and a longer operating-point step. The decision ramps, tolerance and settling checks moved to ``make
arbiter-method`` (``doc/arbiter_method.rst``).

Model bench time
----------------

The model bench took 10.4 to 12.6 core-minutes a corner against 6. Its fit decks now run side by side, one run a
band and a skew; each band's cell run stops 20 ps after its edge settled at the point below; the detector and
pump run 12 comparisons a skew; the arbiter's thresholds come from four coarse skews a setting and a fine run
around the flip; and the noise kicks start at cycle 8, with a check that the cell has settled. It took 5.6, 5.0
and 5.9 core-minutes at tt, ss_hot and ff_cold (runs of the change, a load of 4 to 7). Not kept: 2 ps steps at vpre,
which lengthened band 7 at ff_cold by 0.12 ps and flipped one band-test point; 2 ps steps in the detector and pump
runs (pump gain +0.5%); dropping the chain's last cell (delays moved 0.4 to 0.6%); a ngspice stop to end each run
early, which made each time point 13% dearer. The lock sweep already ran its 41 points in one Icarus simulation of
2.4 to 3.6 s. ``make model-method`` compares the shortened runs with the full ones (``doc/model_method.rst``).
