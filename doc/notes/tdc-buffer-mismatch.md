# Starved line buffers spread by 8 to 18 % under mismatch

The tdc_buffer bench runs one line X buffer (the stage that drives tap x9) between the buffers before and after it, with the tap's own latch inputs, its trim DAC and the bias block, over 100 fixed seeds of delvtrand at 10 mV on every device of the buffers and loads. Each corner runs at its own trim code. The row allows 1.5 % on each edge.

| Corner | Trim code | Nominal delay, rise / fall | Spread, rise | Spread, fall | Spread of rise less fall |
|---|---|---|---|---|---|
| tt | 16 | 24.72 / 24.77 ps | 13.07 % | 10.08 % | 17.87 % |
| ss | 9 | 24.76 / 24.82 ps | 8.48 % | 6.86 % | 12.01 % |
| ff | 18 | 24.72 / 24.81 ps | 18.10 % | 13.36 % | 24.15 % |

Cause: the headers and footers of tdc_buf are single 32- and 40-fin devices that run near threshold to set the delay. Mismatch is 10 mV on an instance whatever its fin count, and near threshold a device's current moves by about 3 % a millivolt, so each starving device alone moves the delay by several percent. A rising output edge goes through one header and one footer and a falling edge through the other two, so the two edges vary nearly independently, and their difference spreads by a little more than the root sum of squares of the two.

Fix, as in KADRA architecture (Analog blocks): line buffers that switch at full overdrive, with τ1 and τ2 set by the tap load, and the trim and the DLL acting on that load. With their headers and footers held fully on, the same buffers spread by 2.0 % (rising) and 2.4 % (falling) at tt so two or three parallel instances of each device will then be needed to reach 1.5 % on each edge (Design review of the KADRA plan, findings M1 and M2). The circuit is unchanged so far, and the row stays in signoff/pending until the line buffers are redesigned.
