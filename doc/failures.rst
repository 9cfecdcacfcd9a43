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
