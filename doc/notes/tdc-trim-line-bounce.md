# Trim lines that bounce skew the rising edges

The first tdc bench run on the full-overdrive TDC at tt gave a rising-edge ratio error of 5.37 ps against 0.6 ps and an INL of 1.10 LSB with no mismatch, while the falling edges that the DLL compares sat within 0.6 ps.

Cause: each TRIM bit drives the bank of every buffer of both lines through one inverter with 200 fF to ground. In a conversion every m node that falls pushes its NMOS bank's channel charge out of its bit line, and every y node that rises pushes its PMOS bank's charge into the inverted line. Line X runs about 115 ps ahead of line Y, so line Y's edges met lines that line X had already moved by tens of millivolts, and its rising edges came out 6 ps slow over nine stages. In the falling phase both lines fall together, so the falling edges saw the same lines and the DLL balanced them. Copies of the tdc bench's forced DLL deck at tt (trim 17, vctrl 0.4278 V), with only the trim driver changed, showed it (8 tau1 less 9 tau2):

| Trim line decoupling | Rising, ps | Falling, ps |
|---|---|---|
| 200 fF to ground a line | -5.92 | -0.47 |
| 2 pF to ground a line | -1.40 | -0.25 |
| 10 pF to ground a line | -0.69 | -0.21 |
| 2 pF between each line and its inverse | -0.84 | -0.22 |
| 4 pF between each line and its inverse | -0.64 | -0.21 |

Fix: a capacitor of 4 pF between each bit line and its inverse. The two lines take opposite kicks in the same conversion, so a capacitor between them holds both at about half the capacitance that each would need to ground. About 0.43 ps of rising against falling difference remains, which the bank's lines no longer set.

Drivers of 8 fins instead of 4 made source stepping fail on the whole-TDC conversion deck, so the drivers stay at 4 fins. The capacitor, not the driver, holds the line over a conversion.
