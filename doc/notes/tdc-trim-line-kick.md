# Trim lines kicked by the TRIM bank

Every buffer of both lines carries the TRIM bank on its m and y nodes: MOS gates on the node, with source and drain on the trim lines t4 to t0 (NMOS on m) and tb4 to tb0 (PMOS on y). tdc_trimdrv drives the ten lines through 4-fin inverters, each line with 200 fF of decoupling. The channel charge that a bank device takes in or gives back as its gate crosses threshold flows through its trim line, so every edge through a line pushes charge into the lines of the bits that are on.

## What the line bench shows

The tdc_lines bench runs line X and line Y at trim code 16, each edge from a deck of its own started at rest. At tt line X's rising stages grow steadily along the line, from 24.60 ps at the first stage to 25.75 ps at the last, and its falling stages shrink from 22.16 to 21.22 ps. Line Y shows the same trend on both edges. The largest stage deviation from its line's mean is 0.80, 0.87 and 0.79 ps at tt, ss and ff (0.29 to 0.32 LSB), against the 0.1 LSB that the TDC budget gives residual tap loads.

## Cause

We probed the trim lines in a copy of the rising line X deck at tt. Over the edge t3 fell to −0.11 V, tb3 rose to 0.83 V and t4, the bit that is off, dipped to 0.58 V. The lines settle back with a time constant of about 0.3 ns, so at the TDC's reset, more than a nanosecond later, they are within a few millivolts of rest.

In the same deck and in the falling line X deck, with tdc_trimdrv replaced by ideal sources at code 16's levels, line X's stages agreed within 0.016 ps rising and 0.008 ps falling, and tau1 on rising edges fell from 25.24 to 24.71 ps. The gradient along line X is therefore the kick on the trim lines alone.

Holding a trim line within a few millivolts over an edge would take about twenty times the decoupling. In the whole TDC both lines share the trim lines and line Y's edges follow line X's by about 115 ps, so the kick there is expected to be larger. That case was not run.

## Line Y's first stage

With ideal trim lines line Y's rising stages at the fast end of the DLL's control agree within 0.01 ps, except the first (Y0 to Y1, 22.29 ps against 21.53 ps) and the last (21.44 ps). The first is 0.69 ps slower than the line's mean because Y0 is driven by a line X buffer, as the assembly draws both tap-0 drivers, and carries a line Y buffer's input. The last tap's end load is 3 fins short of a line Y buffer's input.

## Status

The circuits are unchanged. The tdc_lines_stage_deviation row misses at every corner and stands in signoff/pending.
