# Behavioural blocks in Icarus stopped the run

The first behavioural loop ran the divider, the TDC and the loop filter as three d_cosim instances of Icarus. ngspice crashed with a segmentation fault after printing "This VVP simulation has already run and can not be reused".

Cause: d_cosim loads one Icarus simulator into the ngspice process, and it can run only one compiled design.

Fix: the behavioural divider is the XSPICE frequency divider (d_fdiv), and the ideal TDC is compiled into the same Icarus design as the logic (model/kadra_cosim_tdc.v), which drives the q nodes through the logic's own bridges. A run keeps to one Icarus instance.
