# DLL loop capacitor of 25 fF and a leakage balance on vctrl

The DLL's pump now charges a 25 fF capacitor in place of 100 fF. Its reset device is a stack of two single-fin PMOS, and an always-off NMOS of six fins sits on vctrl to sink the leakage of the off up switch. The detector, the pump's sources and switches and the line Y bias are unchanged.

## Loop gain

With 100 fF the closed loop corrected only 5 % (tt) and 2.5 % (ss) of its falling-edge error a cycle and took well over 100 cycles to settle. The gain a cycle is the pump current times line Y's sensitivity over the capacitor, so a quarter of the capacitor gives four times the gain. Near lock we saw these fractions corrected a cycle with 25 fF.

| Corner | Correction a cycle near lock | Settled from the fast rail | Falling-edge error at lock |
|---|---|---|---|
| tt | 0.55 | cycle 20, 49.2 ns | −0.23 ps |
| ss | 0.27 | about cycle 27, 68 ns (extrapolated) | about −0.1 ps |
| ff | about 1, one small undershoot | cycle 14, 34.2 ns | +0.59 ps |

These come from 30-cycle runs of the DLL's own deck (the deck of tdc::dll_loop_deck: both line drivers, line X to tap 9, line Y to its end stage, every tap with its ten latch inputs as dummies, the detector, the pump, the line Y bias, the trim DAC and the bias block), started from the fast rail with dll_en rising at 0.2 ns, at a 1.9 ps maximum step, outside the bench. Settled means every later cycle within 0.1 of a step (0.275 ps) of the mean of the last four. At ss the run ended at 0.02 ps with the error still falling by 0.73 a cycle, so its settling cycle is an extrapolation. The tdc bench closes the loop from each rail, ends each run ten cycles into the settled stretch (at most 40 cycles) and prints the settling time itself.

Far from lock the loop slews. From the fast rail the first ten cycles move vctrl by 25 to 60 mV each, where line Y's delay hardly depends on it. The ff corner has the highest gain and still settles without ringing, which is why we did not go below 25 fF. A smaller capacitor would speed ss but push ff past one and into ringing.

## Ripple

Each cycle's pump pulses come after the falling-edge comparison and leave vctrl within a fraction of a millivolt of where it was before them.

| Corner | vctrl swing in a locked cycle | Excursion before the comparison | Change of tau2 from it |
|---|---|---|---|
| tt | 3.5 mV | 0.18 mV | 0.014 ps |
| ss | 3.0 mV | 0.13 mV | 0.007 ps |
| ff | 4.3 mV | 0.18 mV | 0.018 ps |

The swing is the spike while both pump switches conduct. The excursion is the drift of vctrl over the part of the cycle when the rising edges run, measured from its value at the comparison, and it comes from leakage. Through line Y's sensitivity (0.49 to 0.88 ps of 9·τ2 per mV) it moves τ2 by less than 0.02 ps, under 1 % of the 2.75 ps step. The bench prints both figures for the last cycle from the fast rail.

## Leakage into vctrl

The faster loop showed a fault that the 100 fF runs were too short to show. At ss the closed loop settled at a falling-edge error near +3 ps, against 1.05 ps from the forced search. Between the pump pulses vctrl rose by 0.53 mV/ns. An operating point at ss (125 °C) with the switches off gave 17.8 nA into vctrl, made of 16.7 nA through the off up switch, 8.3 nA through the reset device and −7.1 nA through the off down switch. The pump must return that charge every cycle, and it does so by holding a falling-edge error of about 2 ps. At tt the sum was 0.2 nA and at ff under 0.1 nA.

We first stacked the up switch as well, which cut the leakage to 2.7 nA but left the node between the two switches floating. It moved the lock to −3.6 ps at tt and added a slow tail to the settling, so we dropped it. The change we kept leaves both switches single and balances them instead.

| Leakage into vctrl, operating point, vctrl near lock | tt | ss | ff |
|---|---|---|---|
| Before | 0.22 nA | 17.8 nA | −0.01 nA |
| Reset stacked, no balance device | | 11.6 nA (estimate) | |
| Reset stacked, balance device of 4 fins | −0.32 nA | 4.4 nA | −0.03 nA |
| Reset stacked, balance device of 6 fins (kept) | −0.51 nA | 0.82 nA | −0.04 nA |

The balance device matches a PMOS's leakage with an NMOS's, and their ratio changes with process and temperature. It is set for ss, where the leakage is largest. At tt and ff the leakage is small whichever way it falls. The skewed corners at 125 °C have not been run.

In the closed loop vctrl now falls by about 0.1 mV/ns between pulses at all three corners, about 2 to 3 nA, which includes gate current of the line Y bias's input device and the 1 GΩ shunt that the bench puts on every node.

The 6-fin NMOS balance has since been replaced by a 2-fin PMOS, and the reset stack's middle node is grounded while dll_en is high, as described in the note on DLL control leakage in a reference dropout. That note also shows that most of the 2 to 3 nA was the simulator's shunt on vctrl and on the internal nodes of the devices there, and that the line Y bias's gate current is below 0.1 pA.

## Lock search

The forced searches integrated the pump current only from just before the falling edges to the end of the run, about 0.7 ns of the 2.5 ns period, so they missed the leakage of the rest of the cycle. tdc::period_charge now adds, for the rest of the period, the mean current over the quiet 0.5 ns before the falling edges. Both the conversion decks and the DLL's own deck use it, so their lock points include the leakage, as the closed loop does.

Our first version took the current at the end of the run instead. After each pump pulse the current into the forcing source rings from one time point to the next by ±0.4 µA at ss and by several µA at ff, a trapezoidal ringing that integrates to nothing but ruins any single sample. The search at ff then met a charge of 6 fC and stopped, and at ss the searches took five to eight evaluations where three had done before, so the mean over a quiet stretch replaced it.

## Results

The tdc bench ran at tt with all of this. At ss and ff the bench's closed-loop runs finished, but its forced searches still took the sampled current and failed, so we ran the rest of the bench's steps outside it with the same procs on those closed-loop runs. At ss and ff the ratio error comes from one conversion at the whole TDC's lock point, not from the third of three.

| Figure | tt (bench) | ss (outside) | ff (outside) |
|---|---|---|---|
| Settled from the fast rail | 20 cycles, 49.2 ns | 27 cycles, 66.7 ns | 14 cycles, 34.2 ns |
| Settled from the slow rail | 12 cycles, 29.4 ns | 16 cycles, 39.4 ns | 8 cycles, 19.4 ns |
| Settled falling-edge error, fast and slow rail | −0.227, −0.227 ps | −0.129, −0.141 ps | +0.588, +0.588 ps |
| Closed loop against the forced search on its deck | 0.037 LSB | 0.106 LSB | 0.048 LSB |
| Falling-edge error at zero charge, forced | −0.170 ps | +0.110 ps | +0.671 ps |
| Lock point of the DLL's deck against the whole TDC's | 0.116 LSB | 0.156 LSB | 0.112 LSB |
| Rising-edge ratio error | −0.285 ps | −0.400 ps | +0.791 ps |

Both rails settle to the same error at every corner, so the late lock of the slow rail does not occur. The tt bench took 46.8 CPU minutes and 32.1 wall minutes on a loaded machine, 36 CPU minutes of them in the two 40-cycle closed-loop runs.

## Ratio error

The ratio error is the DLL's falling-edge offset at lock plus the lines' rise-fall difference. At ss the leakage balance took about 2 ps of offset away, and the error there is now −0.40 ps. The old figure of 0.662 ps came from a search that missed the leakage. At ff the error is +0.79 ps against 0.6 ps, still mostly the detector and pump's own offset of +0.67 ps.

With every switch on, the up current exceeds the down current by 6.4 % at tt, 6.5 % at ss and 8.9 % at ff at the lock point, because the replica's NMOS sits at a higher drain voltage than the down sources. We tried one fin less in the replica (one of its four NMOS at three fins), which brings the static currents within 0.2 %, 0.45 % and 2.6 %. On the DLL's own deck the offset at zero charge moved from +0.67 to +0.22 ps at ff but from +0.11 to −1.57 ps at ss, so ss would miss by far, and we left the replica as it was. A fix for ff has to move its offset alone, which one fin in sixteen cannot do.
