# First whole-loop run started far from its presets

The first whole-loop run at tt locked in 55 ns, but its phase error started 8 ps from the lock point instead of 30 ps, and the first conversions read 0 and 84 at lags well inside the window. Three causes were found:

- The DLL control was preset with `.ic v(Xana.Xtdc.vctrl)`, but vctrl is a port of the TDC, so the node is `Xana.vctrl`. ngspice only warned and started the control at 0 V, the slow end. The run library now treats an initial condition on a missing node as an error.
- The bias block, the line X trim DAC, the line Y bias and the pump replica carry 100 to 200 fF of decoupling and started from 0 V, so the lines were starved for the first cycles. The bench now takes their operating point from a small deck and starts them there.
- The divider ran before REF started, so input latch B was set with no reset and the first conversion read code 0. REF now starts two cycles before the filter is released from reset.

The lock point in the loop also lies about 37 ps later than the 42 steps of the design, measured against the REF and DIV nets. The bench now finds it with one probe conversion at a known lag, with the logic held in reset, and places the first REF edge 30 ps from it.
