# Ratio error at ss and ff comes mostly from the DLL's own offset

The rising-edge ratio error 8·τ1 − 9·τ2 misses its 0.6 ps at ss (0.657 ps in the earlier bench, 0.662 ps now) and at ff (1.020 ps in the earlier bench, 1.128 ps now). We split it into two shares with the tdc bench at ss and ff, without changing a circuit.

- The DLL's offset. The search on the closed-loop deck also finds the falling-edge error X8 less Y9 at which the pump's net charge is zero (dll_lock_error_ps). The DLL holds that error in lock, whatever the lines do, so it is the share of the detector's pulse overlap and the pump's up and down mismatch.
- The lines' rise-fall difference. The rest of the rising-edge error, the ratio error less that offset, comes from the buffers' rising and falling delays differing between line X and line Y.

| Corner | Ratio error | DLL offset on falling edges | Rise-fall share |
|---|---|---|---|
| ss | 0.662 ps | 1.053 ps | −0.391 ps |
| ff | 1.128 ps | 1.028 ps | 0.100 ps |

At both corners the DLL's offset is about 1.05 ps and makes up nearly all of the error. The lines' rise-fall difference takes 0.39 ps off it at ss and adds 0.10 ps at ff. The offset comes from the closed-loop deck, whose lock point lies 0.09 LSB (0.25 ps of 9·τ2) from the whole TDC's at ss and 0.11 LSB (0.31 ps) at ff, so the split is good to about 0.3 ps. The larger share, and the one to mend, is the detector and pump. At tt the same offset was 0.17 ps, in an earlier run of this bench that stopped before its last figures.

We made no circuit change. A fix would aim at the 1.05 ps offset: either match the up and down pulse widths of dll_pd at the corners, or let the replica in dll_cp copy the down current more exactly there. Either is a change to a leaf cell and needs the bench at all three corners afterwards.
