# Fine steps of the DCO nearly vanished

The fine capacitors were first scaled in binary from the LSB. The node between each capacitor and its switch carries 0.15 fF of wire plus the switch's drain, so an off switch leaves C in series with that parasitic and the step is about C²/(C + Cp) rather than C. The small bits nearly disappeared, and the fine code was not monotonic near mid-scale.

Each fine capacitor is now solved for its own step against that node, and fine8 is built as two fine7 cells, which keeps the mid-code step monotonic at tt.
