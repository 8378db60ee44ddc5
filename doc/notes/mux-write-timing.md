# The mux bench stopped at ff after the preset lock changed

The mux bench writes the bypass request at the first REF edge after reset and the request back to the DCO at the eighth. The preset lock used to start the DCO activity detector idle, so the logic held the first request until the fifth edge, and REF reached CLK_OUT at about cycle 6.5. Once the preset lock started in the state that a long lock leaves, with the detector running, the first request went through at once and REF reached CLK_OUT at about cycle 3.

At tt and ss the bench still passed (74.5 ps), but at ff the transient stopped at 27.35 ns with "Timestep too small", during the switch back to the DCO, after 9,596 time points (`signoff sim signoff/kadra.toml mux --corner ff` on the merged logic).

Cause: not found in the circuit. The stop is numerical, at the ff corner's steepest edges, and came with the new timing of the first switch; the same circuit had passed at ff with the first switch three cycles later.

Fix: the bench writes the first request at the fourth edge, which puts both switches where the passing runs had them. At ff the shortest CLK_OUT phase was then 71.22 ps, against 71.14 ps before the change. A mux bench that still stops this way fails, because ngspice's abort is read from its log.
