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
