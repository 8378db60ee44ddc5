# TSPC divider gave no output

With the clocked PMOS of each TSPC first stage placed next to vdd, the node under it was precharged to vdd. When a cell's own output changed just after the clock edge, that node shared its charge into the stage output and lifted it to about 0.24 V. The next stage then discharged only partly, the output sat at mid-level, cell 1 counted at twice the rate, and the divider gave no output.

Every TSPC first stage now has its clocked device next to the output node. The mux's n-type flops follow the same order.
