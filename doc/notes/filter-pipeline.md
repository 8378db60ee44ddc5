# The filter did not fit the slow library

The first filter captured TDC_Q at REF falling, registered the ones count at the next REF rising and registered FINE at the REF falling after that, 1.5 reference cycles after the sampled edge. The ones count and the whole PI sum each had half a cycle. Synthesised with Yosys and timed in OpenSTA on the kit's slow RVT library (no wires, ideal clocks, 5 % late derate), the path from the count through both products, the integrator's clamp and the output clamp to FINE took 3.10 ns against its 1.25 ns, and the 84-bit ones count alone took 1.21 ns, 3.5 ps over its half cycle before any wire was placed.

Cause: neither stage can be shortened enough. An 84-bit population count is about eleven full-adder levels deep, and the PI sum is a multiplication followed by two additions and two clamps.

Fix: every stage after the capture runs over a whole cycle.

| Edge after the sampled REF rising | Register |
|---|---|
| 1.25 ns, REF falling | TDC_Q captured |
| 3.75 ns, REF falling | ones count, and the error against the target |
| 5.0 ns, REF rising | copy of the count for the sequencer |
| 6.25 ns, REF falling | integrator and FINE |

The gains times multiplier and gear are formed at REF rising and retimed to REF falling. The PI stage forms the unclamped sum and both clamped alternatives side by side and lets the integrator's clamp select. Timed the same way, the count-and-error stage takes 1.35 ns of its 2.5 ns and the PI stage 2.05 ns, 0.41 ns inside its cycle with the derate. The routed figures come from the flow bench. FINE now moves 2.5 cycles after the edge whose code it acts on and still changes at REF falling, away from the conversion at REF rising.

We retuned the loop for the delay to G = 0.145 with the zero at 1.7 MHz (K_P = 82/32 and K_I = 70/1024 at unity multiplier), and the gain trim now aims at G = 0.145. The band in lock now also leaves at REF falling, on the same edge as the FINE preset that offsets it.

## Two follow-on faults in the logic bench

- The DCO gain trim read its code swings one cycle too early, because the count now reaches the sequencer a cycle later. The swing at the 0.7 times untrimmed step came out 5 % small and the multiplier 5 % high (206 against 195.8). The trim now reads each swing three REF edges after the step (the sequencer's SHOWN constant), and the acknowledgement of a modulus slip waits one more REF cycle for the same reason.
- The widest gear at twice the final gain rang for some 30 cycles at the new delay (64 % undershoot in a discrete-time step of the loop), so the TDC gain calibration, which runs in that gear, started its code swings before the loop had settled. At tt and N = 16 the trim search ended two codes low. The gears are now 1.5, 1.25, 1.125 and 1 times the final K_P, in eighths, with K_I at about the square of each, and the cold starts of the logic bench again end on the trims and multipliers of the first filter within a code.
