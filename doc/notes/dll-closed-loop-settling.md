# DLL settles in over 100 cycles from its reset

We closed the DLL on transistors for the first time, on the closed-loop deck of the tdc bench (drivers, line X to tap 9, line Y to its end stage, every tap with its ten latch inputs as dummies, the detector, the pump with its 100 fF capacitor, the line Y bias, the trim DAC and the bias block). The control started at the fast end with dll_en low, dll_en rose at 0.2 ns, and the run lasted 40 reference cycles with trim code 16. It was run once at tt and once at ss, outside the bench.

| Corner | Falling-edge error, cycle 1 | Cycle 20 | Cycle 40 | vctrl after 40 cycles | Error ratio a cycle, cycles 30 to 40 |
|---|---|---|---|---|---|
| tt | 78.2 ps | 58.4 ps | 24.3 ps | 0.442 V | 0.949 |
| ss | 32.4 ps | 24.9 ps | 15.8 ps | 0.513 V | 0.975 |

The error falls the right way from the start, but the loop corrects only 5 % of it a cycle at tt and 2.5 % at ss, against the 0.1 a cycle that the pump's capacitor was sized for. Near the fast end line Y's delay hardly moves with vctrl, so the first 20 cycles are slower still. If the last ratio holds, the error reaches 0.1 of a step (0.275 ps) after about 130 cycles at tt and 200 at ss, well beyond the sequencer's settle step of 80 cycles. Each cycle of the closed-loop deck costs about 27 CPU seconds, so the bench cannot afford a run to the settled state at every corner.

## Fix

The loop gain is the pump current times line Y's sensitivity over the capacitor. A capacitor of 25 fF in place of 100 fF in dll_cp would give about 0.2 a cycle at tt and 0.1 at ss, and settling in roughly 35 and 60 cycles. That change has not been made or simulated yet, and the ripple that each cycle's pump pulses leave on vctrl must be checked with it.
