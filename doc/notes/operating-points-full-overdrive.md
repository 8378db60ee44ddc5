# Operating points with the full-overdrive TDC

The full-overdrive TDC made several decks' operating points fail that had solved with the starved TDC.

## What we saw

- The macro's start deck (kadra::operating_point, the start of every whole-loop run) failed at tt: dynamic and true gmin stepping failed, then source stepping failed, with "singular matrix" on the line buffers' internal nodes. At ff it failed by source stepping alone.
- The same start deck wrote 936 nodes at tt, fewer than the 1,000 that kadra::solve_start asked for as a sign of a whole file, because a full-overdrive buffer has fewer internal nodes than a starved one.
- The tdc bench's dropout deck (1e14 Ohm shunt, so that the DLL's control drifts by its own leakage) found no operating point at ff by either method. At tt and ss it solved.
- One seed's arbiter deck in tdc_mismatch at ff (84 latches driven by behavioural copies of their taps' edges) found no operating point with KLU by either method, and solved with Sparse.
- A seed's taps deck in tdc_mismatch at ff failed source stepping and was not run again with gmin stepping, because the bench's solver words were appended to the deck's first .option line and tdc::solve did not find its gminsteps=0 there.

## Fixes

- The macro's start deck holds the TDC's input latches and detector cleared (.ic on xlatch_a.qa, xlatch_b.qa, xdetector.up and xdetector.down), starts with source stepping, and runs again with gmin stepping first when that fails, keeping the first try's log. At tt it then solved by source stepping in 10 s, against 91 s with gmin stepping tried first; at ff the second try solved it. It asks for at least 900 nodes.
- The tdc bench runs a dropout deck whose operating point fails from the state that the same deck with a 1e12 Ohm shunt reaches after 2 ps (written by wrnodev, every node but the deck's own .ic nodes held by .ic). At ff that start took 76 CPU-seconds and the dropout then ran in 8; the 1e12 shunt would drain about 0.4 pA from the control over the dropout, so it serves only the start.
- The arbiter decks solve with Sparse, and the line decks' solver words go on an .option line of their own, so that tdc::solve's rerun with gmin stepping reaches them.
