Area estimated from the devices, since the analog part has no layout. Each transistor takes its fins at the fin pitch (27 nm) by one gate pitch (54 nm) plus one diffusion break (92 nm), times 2 for guard rings, dummies and wells, so 0.007884 um2 a fin. Each designed capacitor takes 2 fF/um2, an assumed density for a stack of fine-pitch metals, since the kit has no capacitor device. The wire-load capacitors (Cw_*) are left out. Resistors are counted but given no area, since the kit has no resistor device. Each row holds one subcircuit's own parts over all its instances.

============  =========  ===========  =====  ================  =========  ====================  =========
block         instances  transistors  fins   capacitance (fF)  resistors  estimated area (um2)  share (%)
============  =========  ===========  =====  ================  =========  ====================  =========
charge_pump   1          48           5144   5100.0            15         2590.6                45.1     
delay_cell    11         154          13376  3212.0            0          1711.5                29.8     
dll           1          0            0      1000.0            0          500.0                 8.7      
vtop          1          0            0      1000.0            2          500.0                 8.7      
bias          1          10           212    300.0             1          151.7                 2.6      
arbiter       1          44           2176   198.4             0          116.4                 2.0      
half_cell     1          11           864    146.0             0          79.8                  1.4      
edge_monitor  1          26           42     50.0              2          25.3                  0.4      
midrail       2          4            4      40.0              0          20.0                  0.3      
phase_buffer  24         96           2304   0.0               0          18.2                  0.3      
delay_line    1          0            0      30.0              0          15.0                  0.3      
pfd           1          82           412    0.0               0          3.2                   0.1      
saff          12         252          384    0.0               0          3.0                   0.1      
divider       1          125          239    0.0               0          1.9                   0.0      
preamp        1          8            160    0.0               0          1.3                   0.0      
total                    860          25317  11076.4           20         5737.8                100.0    
============  =========  ===========  =====  ================  =========  ====================  =========

transistors = 860
fins = 25317
capacitance_pf = 11.0764
resistors = 20
resistance_kohm = 10596.6
wire_capacitors_left_out = 502
transistor_area_um2 = 199.599
capacitor_area_um2 = 5538.21
area_um2 = 5737.8
