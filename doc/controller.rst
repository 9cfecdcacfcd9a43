Routed controller from the flow bench, the sign-off run of a clean clone of 46a779d, layout (routed, RC extracted by the flow). Slack is timed with a 5% derate (early 0.95, late 1.05) at the slow and fast corners of the cell libraries; the 600 MHz column times the same layout with a 1667 ps clock. Power is OpenSTA's vectorless estimate at the typical libraries and 550 MHz, with every input toggling on a tenth of the clock cycles and the registers propagating.

=============================================  =======  =======
figure                                         550 MHz  600 MHz
=============================================  =======  =======
setup slack, slow corner (ps)                  48.4     3.0    
setup slack, fast corner (ps)                  314.9    269.6  
hold slack, slow corner (ps)                   52.3     52.3   
hold slack, fast corner (ps)                   18.9     18.9   
route violations                               0               
cells, without fill, tap, tie and decap cells  969             
cell area (um2)                                127.4           
die area (um2)                                 438.4           
power at typical, all groups (uW)              405             
power at typical, clock tree (uW)              81              
=============================================  =======  =======
