# Drift cases of the logic bench at the edge of their limit

The logic bench's s1_drift_up and s1_drift_down cases drift the tt model by 3 % over 100 µs in lock and fail when a band step takes the code more than 2 steps from 42 over the 16 cycles that follow. With the parameter sets regenerated from the model bench at 52f0f5f, whose TDC offset now includes the arbiters' offsets (1.625 ps at tt, against 0.027 ps before), s1_drift_down read 4 steps and failed.

The largest offset after a band step moves with small changes of the set. We ran the logic bench (benches/logic.tcl) on copies of the tt set that changed one or two lines:

| tt set | s1_drift_up | s1_drift_down | Other new misses |
|---|---|---|---|
| Regenerated at 52f0f5f | met | 4 | none |
| Regenerated, offset back to 0.027 ps | 3 | 7 | r7_untrimmed_7 |
| Regenerated, settling back to 47.5 ns | met | 4 | none |
| Regenerated, step at trim 16 back to 2.7584 ps | met | 4 | none |
| Regenerated, both of the last two back | met | met | r7_untrimmed_7 |

A step change of 0.2 % or a settling change of 2.5 ns together flip the verdict, so the cases passed before by the trajectory that the old set happened to give, not by margin. The old offset with the rest of the regenerated set gives 7 steps, so the new offset is not the cause on its own. The band step in lock is still to be looked at in the sequencer (design review M3), and the case stays as it is.
