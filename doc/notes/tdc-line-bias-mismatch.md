# Line X's bias chain leaves the trim no room under mismatch

The tdc_mismatch bench draws delvtrand at 10 mV on every device of the TDC, its bias block and trim DAC included, and lets each seed's trim search and DLL search find their own points. In the development runs at tt (line decks, before the taps came from the whole TDC) the seeds' line X ran at 12.5 to 53 ps a stage at the middle trim code 16, where the nominal is 24.8 ps. Nine of ten seeds ended the trim search at code 0 or 31 without reaching 24.75 ps, and two of them drove the DLL's control to a rail. The worst INL over the seeds was 40 LSB at tt and 7 LSB at ss, against 1.5 LSB.

Other effects seen in the same runs:

- At ss one seed's trim DAC was not monotonic (tau1 of 25.2 ps at code 15 and 26.6 ps at code 16), so the search could not bracket the target and kept the nearer code.
- At ff two seeds each had an arbiter that never fired at any skew up to 16 ps when driven by copies of the line decks' edges. With the edges of the whole TDC's own taps none was stuck, so the bench counts stuck arbiters and leaves them out of the transitions rather than stopping.
- Each stage spreads by 8 to 18 % (tdc_buffer), so even a seed whose trim lands inside the range has an INL of 2 to 10 LSB.

Cause: every device that sets line X's current runs near threshold and is a single instance. This covers the bias block's mirror, the trim DAC's mirrors, and each buffer's header and footer. Mismatch is 10 mV on an instance whatever its fin count, and near threshold a current moves by about 3 % a millivolt. So each mirror in the chain moves the whole line by tens of percent, and the trim DAC's span of about 0.8 to 1.47 times cannot take it back.

Fix (not yet made): the line buffers switch at full overdrive with their delay set by load, and the trim and the DLL act on that load, as in KADRA architecture (Analog blocks). The delay then follows capacitors and full-overdrive devices, not a near-threshold current. The bias chain that remains must be sized so that its mismatch stays inside the trim range. The bench's searches now handle these cases without stopping:

- a line slower than its deck's window runs again for longer;
- a search that cannot bracket its target keeps the nearer code;
- a DLL without a lock point ends at the rail its pump drives it to;
- a stuck arbiter is counted and gives no transition.
