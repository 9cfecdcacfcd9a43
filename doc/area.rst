Area estimated from the devices, since the analog part has no layout. Each transistor takes its fins at the fin pitch (27 nm) by one gate pitch (54 nm) plus one diffusion break (92 nm), times 2 for guard rings, dummies and wells, so 0.007884 um2 a fin. Each designed capacitor takes 2 fF/um2, an assumed density for a stack of fine-pitch metals, since the kit has no capacitor device. The wire-load capacitors (Cw_*) are left out. Resistors are counted but given no area, since the kit has no resistor device. Each row holds one subcircuit's own parts over all its instances.

============  =========  ===========  =====  ================  =========  ====================  =========
block         instances  transistors  fins   capacitance (fF)  resistors  estimated area (um2)  share (%)
============  =========  ===========  =====  ================  =========  ====================  =========
charge_pump   1          52           3706   4200.0            15         2129.2                42.6     
delay_cell    11         154          13376  3080.0            0          1645.5                32.9     
dll           1          0            0      1000.0            0          500.0                 10.0     
vtop          1          0            0      500.0             2          250.0                 5.0      
bias          1          10           212    300.0             1          151.7                 3.0      
arbiter       1          45           2336   215.0             0          125.9                 2.5      
half_cell     1          11           864    134.0             0          73.8                  1.5      
midrail       5          10           10     100.0             0          50.1                  1.0      
edge_monitor  1          26           42     50.0              2          25.3                  0.5      
phase_buffer  24         96           2304   0.0               0          18.2                  0.4      
delay_line    1          0            0      30.0              0          15.0                  0.3      
pfd           1          82           465    0.0               0          3.7                   0.1      
saff          12         252          384    0.0               0          3.0                   0.1      
retime_flop   9          99           171    0.0               0          1.3                   0.0      
preamp        1          8            160    0.0               0          1.3                   0.0      
divider       1          26           68     0.0               0          0.5                   0.0      
total                    871          24098  9609.0            20         4994.5                100.0    
============  =========  ===========  =====  ================  =========  ====================  =========

transistors = 871
fins = 24098
capacitance_pf = 9.60895
resistors = 20
resistance_kohm = 10628.2
wire_capacitors_left_out = 506
transistor_area_um2 = 189.989
capacitor_area_um2 = 4804.48
area_um2 = 4994.46
