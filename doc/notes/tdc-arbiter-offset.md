# Arbiter input offset over its row

The tdc_mismatch bench's arbiter deck gave an input offset spread of 0.452 ps at tt (standard deviation over 10 seeds and 84 arbiters of each offset's difference from the same arbiter's offset with no mismatch), against the 0.35 ps that the INL budget allows an arbiter (Design review of the KADRA plan, D4 and D5). The worst INL over the seeds was 1.27 LSB at tt in the same run, within its 1.5 LSB, so the budget's share for the arbiters is overspent while the row it serves is met.

## Cause

Every device of tdc_latch is one 1-fin instance, and the mismatch model draws 10 mV for each instance whatever its size. One-off decks at tt drove single arbiters with the edges of arbiters 10, 42 and 74 from the bench's nominal arbiter deck, put +10 mV on one device at a time, and bisected each arbiter's balance skew to 0.012 ps. The shift of the offset from +10 mV on each device:

| Device | Role | Shift, ps |
|---|---|---|
| N4, N8 | input NMOS at the bottom of each stack | −0.29 to −0.30, +0.25 to +0.26 |
| N3, N7 | cross-coupled NMOS | −0.11, +0.11 |
| N2, N6 | cross-coupled PMOS | +0.02 to +0.04, −0.05 |
| N1, N5, N9, N10 | input PMOS, output inverter | 0.01 or less |

Taken in quadrature, these give 0.42 ps for 10 mV on every device, close to the bench's 0.452 ps. The input NMOS pair sets most of it.

## Fix, not made yet

The same decks with N4 and N8 each as two parallel 1-fin instances gave 0.29 ps in quadrature (both input pairs doubled: 0.29 ps; all eight latch devices doubled: 0.27 to 0.29 ps), so doubling the input NMOS alone should bring the row within 0.35 ps. It adds 168 devices to the TDC (2,200 to 2,368), and the tap dummies must double their N4 to keep every tap's load equal.

Line X's deck from the tdc_mismatch bench, with the latch and the dummies changed so, was 1.0 to 1.6 % slower at codes 1, 16 and 30 at every corner (tt: 24.57 to 24.88 ps at code 16; ss: 24.66 to 25.05 ps at code 30; ff: 25.79 to 26.04 ps at code 1). At ss the trim already sits at code 30 with τ1 = 24.66 ps against the 24.75 ps it aims at, so the extra load would push ss to code 31, the end code. The change therefore needs line buffers about 1.5 % stronger on both lines (line X 26 fins, line Y 29, the tap-0 drivers between), with every TDC bench, the preset table and the benches downstream run again. It stays listed in signoff/pending until that is built.
