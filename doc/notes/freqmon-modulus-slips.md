# Frequency monitor blind while the sequencer stepped N

The first frequency monitor counted DIV edges against REF edges. In the logic bench a DCO frozen 1 % off was flagged in 0.65 to 0.95 µs when the loop still held lock at the onset, but took up to 2.9 µs, or was not flagged within 5 µs, when the sequencer had already left lock.

Cause: after a loss of lock the sequencer's edge search asks for single DIV periods at N+1 or N−1. With the DCO frozen it kept doing so about every 11 reference cycles, which held DIV in step with REF while the DCO itself stayed 1 % fast. A count of DIV against REF then shows no slip at all.

Fix: the monitor counts the phase in DCO cycles, N times the DIV slip plus one DCO cycle for each modulus slip that the sequencer requests, and compares it with N times the threshold and the dead zone. The slip requests are already in the reference domain, so no new crossing is needed.

A second fault showed once the first was mended. After a reference dropout the DIV cycles that ran while REF was missing arrived as one large step and raised the alarm on the return. A REF cycle that sees more than four DIV edges can only follow such a gap, so the monitor now takes it as a fresh start and lets its boundaries follow the phase for eight cycles.

With the defaults (threshold 2, horizon 1 µs) and the model's parameter sets of the three corners, the logic bench flags a 1 % error in 0.525 µs (fast) and 0.752 µs (slow) at each of four start cycles, and raises no alarm in the 1 µs after a dropout. The unit bench flags a DCO held 1 % off by modulus slips alone in under 1 µs.
