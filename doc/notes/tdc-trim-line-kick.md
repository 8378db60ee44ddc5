# Trim lines kicked by the TRIM bank

Every buffer of both lines carries the TRIM bank on its m and y nodes: MOS gates on the node, with source and drain on the trim lines t4 to t0 (NMOS on m) and tb4 to tb0 (PMOS on y). tdc_trimdrv drives the ten lines through 4-fin inverters. The channel charge that a bank device takes in or gives back as its gate crosses threshold flows through its trim line, so every edge through a line pushes charge into the lines of the bits that are on.

## What we saw

With 200 fF of decoupling on each line:

- The tdc_lines bench (line X and line Y at trim code 16, each edge from a deck of its own started at rest) showed line X's rising stages growing along the line at tt, from 24.60 ps at the first stage to 25.75 ps at the last, and its falling stages shrinking from 22.16 to 21.22 ps. The largest stage deviation from its line's mean was 0.80, 0.87 and 0.79 ps at tt, ss and ff.
- In a copy of the rising line X deck at tt, t3 fell to −0.11 V over the edge, tb3 rose to 0.83 V and t4, the bit that is off, dipped to 0.58 V. With tdc_trimdrv replaced by ideal sources, line X's stages agreed within 0.016 ps rising and 0.008 ps falling, and tau1 fell from 25.24 to 24.71 ps.
- In the whole TDC both lines share the lines, and line Y's edges follow line X's by about 115 ps, so line Y met lines that line X had already moved. The tdc bench at tt gave a rising-edge ratio error of 5.37 ps and an INL of 1.10 LSB with no mismatch, while the falling edges that the DLL compares sat within 0.6 ps.

Copies of the tdc bench's forced DLL deck at tt (trim 17, vctrl 0.4278 V), with only the trim driver changed, gave 8 tau1 less 9 tau2:

| Trim line decoupling | Rising, ps | Falling, ps |
|---|---|---|
| 200 fF to ground a line | −5.92 | −0.47 |
| 2 pF to ground a line | −1.40 | −0.25 |
| 10 pF to ground a line | −0.69 | −0.21 |
| 2 pF between each line and its inverse | −0.84 | −0.22 |
| 4 pF between each line and its inverse | −0.64 | −0.21 |

## Fix

A capacitor of 4 pF between each bit line and its inverse. In a conversion the two lines of a pair take opposite kicks, so one capacitor between them holds both at about half the capacitance that each would need to ground. After the fix the tdc_lines bench at tt gave line X's stages within 0.031 ps rising and 0.022 ps falling of their mean, and the tdc bench's INL with no mismatch came to 0.19 LSB.

Drivers of 8 fins instead of 4 made source stepping fail on the whole-TDC conversion deck, so the drivers stay at 4 fins. The capacitor, not the driver, holds a line over a conversion.

## Line Y's first stage

With the trim lines held, line Y's first stage (Y0 to Y1) was still 0.41 ps (slow end of the DLL's control) to 0.70 ps (fast end) above the line's mean at tt. Both tap-0 drivers were line X buffers, so Y1 saw a slower input edge than the other line Y stages, whose inputs come from line Y buffers. The drivers must be equal for the DLL's comparison of X8 with Y9, so both are now tdc_buf_drive, 27 fins, between line X's 25 and line Y's 28. X1 is then 0.29 ps fast and Y1 0.12 to 0.39 ps slow, and the stage deviation came to 0.141 LSB against 0.1. The last stage of line Y is 0.08 to 0.10 ps fast, since its end load is a line X buffer's input.

A copy of the TDC with each line's own buffer as its tap-0 driver (tdc_buf_x for line X, tdc_buf_y with its element on vce for line Y) gave, in the tdc_lines bench at tt at trim code 16, a largest stage deviation of 0.096 ps (0.035 LSB): line X's first stage within 0.034 ps rising, line Y's within 0.09 ps at both ends of the control, and DLL reach 1.75 % rising and 1.81 % falling. With unequal drivers the falling edges reach X8 after 9 tau1 and Y9 after 10 tau2, so the DLL would hold 9 tau1 = 10 tau2; the detector must then move to X7 and Y8, which compare 8 tau1 with 9 tau2, and the tap fill with it. That change reaches the DLL's decks, the tdc bench's forced and closed DLL runs and the model's noise decks, and is not made yet, so the stage deviation row stays listed.
