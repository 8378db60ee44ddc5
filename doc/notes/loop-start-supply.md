# Operating-point start without the supply kicked the bias lines above vdd

The loop bench now starts from the macro's operating point: ngspice's wrnodev writes every node of a 2 ps transient of the macro alone (logic reset codes on fixed sources, ring node and DLL control held by .ic) as .ic lines, and the loop deck loads them and runs with uic. The first version dropped the supply node from those lines. With uic a node without .ic starts at 0 V, so vdd stepped from 0 to 0.7 V at the first time point and pushed every capacitor to vdd up with it. vbiasp started at 1.16 V instead of 0.47 V and the line X and line Y header biases near 1.06 V, the lines did not run for the first 8 ns, and in a short whole-loop run the TDC read 0 to 25 at lags of 144 to 206 ps (52 to 75 expected).

Fix: every node of the operating point is loaded, the supply included. In a 12 ns run from that state with the logic in reset, vbiasn, vbiasp and line X's biases stayed within 3 mV of their operating point from 4 ns on, and line Y's bias drifted by about 13 mV over 8 ns while the DLL control moved by 3 mV. From the third REF edge on, 8·τ1 read 198.2 to 198.8 ps and 9·τ2 198.1 to 194.8 ps, so the loop bench lets REF run two cycles with the logic in reset before the filter acts.
