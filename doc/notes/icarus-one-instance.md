# Behavioural blocks in Icarus stopped the run

The first behavioural loop ran the divider, the TDC and the loop filter as three d_cosim instances of Icarus. ngspice crashed with a segmentation fault after printing "This VVP simulation has already run and can not be reused".

Cause: d_cosim loads one Icarus simulator into the ngspice process, and it can run only one compiled design.

Fix: a run keeps to one Icarus instance. The behavioural blocks that need events are compiled into the same Icarus design as the logic and drive their nodes through the logic's own bridges. The first behavioural loop did this with an ideal TDC, and the settling runs at ss and ff did it with an event-driven DCO and divider until the whole transistor loop replaced them at every corner. The phase-domain model needs no events in Icarus, because its DCO and divider are Verilog-A.
