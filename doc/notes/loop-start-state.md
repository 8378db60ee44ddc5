# First whole-loop runs started far from their presets

The first whole-loop run at tt locked in 55 ns, but its phase error started 8 ps from the settled point instead of 30 ps, the early conversions read 0, 1 and 84 at lags well inside the window, and it settled at a lag of 152 ps for code 42, where the tdc bench puts code 42 near 115 ps. Causes found:

- The DLL control was preset with `.ic v(Xana.Xtdc.vctrl)`, but vctrl is a port of the TDC, so the node is `Xana.vctrl`. ngspice only warned, and the control started at 0 V, the slow end of line Y. The run library now treats an initial condition on a missing node as an error.
- The divider ran before REF started, so input latch B was set with no reset and the first conversion read code 0.
- The bias block and the mirrors of the trim DAC, the line Y bias and the pump carry 100 to 200 fF of decoupling and start from 0 V. A second attempt started them at an operating point taken from a small deck, but in the loop they drifted away from it within a few nanoseconds, and the lines were still too slow to convert at the second cycle.

The bench now presets the DLL control on the right node, lets REF run for eight cycles with the logic held in reset so that the bias, the DLL and the input latches settle, and then releases the filter. A probe conversion with the control preset read code 49 at a lag of 130 ps, close to the tdc bench, so the first REF edge that the filter acts on is placed 30 ps behind the nominal lag of code 42 (115.5 ps). The printed initial error is measured against the settled value.

In the signoff run that followed, eight cycles were not enough: the bias and its mirrors took about 30 reference cycles to settle, the TDC's code did not follow the phase until the filter had run about 25 cycles, and the loop held its settled phase for 14 of the 16 cycles that lock needs before the run ended. The bias must start at its operating point, which a plain transient from zero does not reach in time; the operating point taken from a separate small deck did not hold in the loop, and why is not yet known.

The bench now starts from the operating point of the macro itself, written by wrnodev with every node, the supply included, and REF runs two cycles before the filter acts (loop-start-supply.md).
