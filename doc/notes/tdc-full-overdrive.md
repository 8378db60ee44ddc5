# Line buffers at full overdrive, set by their loads

The first TDC starved its line buffers from a near-threshold bias chain, so mismatch moved tau1 by tens of percent and each stage by 8 to 18 % (doc/notes/tdc-line-bias-mismatch.md). We replaced the buffers, the trim and the DLL's element. The sizing figures below come from stand-alone chain decks of four buffers with ten latch inputs on each tap and ideal trim and control sources, run while sizing and not kept in the project. The benches' own figures are in doc/runs.rst.

## Buffer

- Two equal inverters (a to m, m to y) from vdd and vss, with no header, footer or bias current. The delay follows the loads on m and y.
- Every inverter device is six parallel instances, since mismatch is drawn on each instance and six average it. Line X uses 5, 4, 4, 4, 4 and 4 fins (25). Line Y uses 5, 5, 5, 5, 4 and 4 fins (28), 9/8 of line X within half a percent, on the same loads. The DLL trims the rest.
- m carries a fill of ten latch inputs' gates, so both nodes see the same kind of load. A rising output edge is m falling and y rising, and a falling one is m rising and y falling, so both edges pass one rising and one falling node.
- With four instances of 8 fins, the chain decks at tt gave 1.18 % (rising) and 1.37 % (falling) a buffer over 80 draws. The inverters gave 1.14 and 1.34 % of it, and the trim bank 0.21 and 0.30 %. Six instances bring the inverters' part under 1.2 % by the plan's 1/sqrt(n).
- Both tap-0 drivers are one cell (tdc_buf_drive, 27 fins), so that X8 less Y9 stays 8 tau1 less 9 tau2 (doc/notes/tdc-trim-line-kick.md).

## Trim bank

- One binary bank on m and on y of every buffer of both lines, driven by TRIM through tdc_trimdrv. A higher code removes load and is faster.
- On m the bank is NMOS gates with source and drain on the bit. On y it is PMOS gates with source and drain on the inverted bit. In a rising conversion m falls from vdd and y rises from 0, which are the swings over which each device's channel is fully formed. The rising edges then see the whole bank, and a gate's threshold offset barely moves them.
- A plain NMOS bank on both nodes gave a span of only 1.25 to 1.4 between codes 0 and 31. Its off state keeps about half the on state's capacitance as overlap and fringe, and a rising node sees the channel only above threshold.
- The weights are 10, 21, 42, 84 and 168 fins. With 24-fin line X buffers the chain decks gave tau1 of 30.9 ps (code 1) and 18.8 ps (code 30) at tt, 24.8 ps at code 30 at ss and 25.8 ps at code 1 at ff. That put ss at the top code, so line X went to 25 fins, which moves every corner's code down by two or three.
- Each bit line and its inverse are held by 4 pF between them, since the banks' channel charge otherwise moves the lines by tens of millivolts in a conversion (doc/notes/tdc-trim-line-kick.md).

## DLL element

- The element is NMOS gates on m and y of every line Y buffer, with source and drain on vce. A higher vce forms less channel and speeds line Y. Line X carries the same devices tied to vss, so both lines carry equal loads at line Y's slow end.
- Because the element sits on both nodes, a control step moves rising and falling edges alike. In the chain decks the ratio tau1/tau2 ran from about 1.095 (vce at 0) to 1.15 (vce at 0.45 V) on both edges at every corner and trim code, and 9/8 fell near vce = 0.2 V.
- The kicks of m (falling) and y (rising) on vce cancel over a conversion. On a 100 fF control a line Y chain deck swung vce by 6 mV inside a conversion, and by 0.75 mV on 1 pF. A source follower (dll_follower) therefore drives vce with a 500 fF bypass. The pump then charges only the 20 fF loop capacitor, so it keeps the DLL's bandwidth with the element's gain of about 24 ps/V at Y9, with four sources of 72 fins.

## Cost

The TDC grew from 1,395 to 2,200 devices and the analog macro from 1,756 to 2,561. Every TDC deck also failed gmin stepping before source stepping solved its operating point, which took 50 s of a 64 s line X deck at tt. The decks now start with source stepping (10 s for the same deck), and a deck whose source stepping fails runs once more with the whole ladder.
