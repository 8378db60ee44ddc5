# DLL control leakage in a reference dropout

With REF and DIV held low and dll_en high, the DLL's control vctrl holds only what its 25 fF capacitor keeps. On the DLL's own deck, started at its lock point, vctrl fell by 89 mV in 1 µs at tt, 42 mV at ss and 88 mV at ff. Through the whole TDC's forced sensitivity (0.71 ps of 9·τ2 a mV at tt) that is about 7 ps of τ2, so after a 1 µs dropout code 42's threshold sat about 15 TDC steps from where it was. Most of that drift came from the simulator, and the rest from the leakage balance in the pump.

## Where the current went

We forced vctrl at the lock point (0.4014, 0.3979 and 0.3983 V at tt, ss and ff, with trim 16, 9 and 18) on the DLL's own deck with the reference held low, and put a 0 V source in series with the vctrl terminal of every device on that node. Each deck ran a 4 ns transient from its operating point, and the currents are averaged over its last 2 ns. Currents out of vctrl are positive. The devices' own currents come from runs with rshunt raised to 1e15, because every probe node also carries the simulator's shunt.

| Device on vctrl | tt | ss | ff |
|---|---|---|---|
| N13, up switch, PMOS 4 fins, off | −0.405 nA | −16.72 nA | −0.008 nA |
| N14, down switch, NMOS 4 fins, off | +0.382 nA | +7.07 nA | +0.021 nA |
| N20, reset stack | −0.044 nA | −1.96 nA | −0.001 nA |
| N21, balance, NMOS 6 fins, off | +0.573 nA | +10.61 nA | +0.031 nA |
| Line Y bias input gate (dll_vi N1) | 0.000 nA | 0.000 nA | 0.000 nA |
| Loop capacitor | 0 | 0 | 0 |
| Sum of the devices | +0.507 nA | −1.00 nA | +0.044 nA |
| Simulator shunt at rshunt = 1e9 | +2.0 nA | +2.0 nA | +2.0 nA |

The gate current of line Y's bias is below 0.1 pA at every corner, so the leak is not a gate current. The shunt is the larger part. ngspice hangs rshunt on every node, and BSIM-CMG gives each of the four devices on vctrl an internal node of its own, so vctrl loses V/rshunt five times, about 0.40 nA each. That is why the drift hardly moved with temperature.

Run with the shunt raised, the same dropout deck gives the pump's own drift:

| Drift of vctrl in 1 µs, old pump | tt | ss | ff |
|---|---|---|---|
| rshunt = 1e9 | −89.3 mV | −41.7 mV | −88.3 mV |
| rshunt = 1e14 | −19.5 mV | +22.4 mV | −2.1 mV |

At tt the balance device sank more than the up switch leaked, and at ss the up switch won. Its NMOS leakage follows temperature far less steeply than the PMOS switch's (18 times from tt to ss against 41 times), so no size of an NMOS balance holds at both corners.

## Fix

- N21 is now a PMOS of 2 fins from vctrl to ground, with its gate and source on vctrl. It leaks out of vctrl as the up switch leaks into it, so the two follow each other over process and temperature, and the down switch makes up the rest.
- A 1-fin NMOS (N26) grounds the node between the two reset devices while dll_en is high. The reset device on vctrl then sees its gate 0.3 V above its source, which takes its 1.96 nA at ss to about 2 pA. dll_en is static in a dropout, so this adds no charge to the pump's cycle.
- The switches, sources and capacitor are unchanged, so the loop gain, the settling and the pump's charge per cycle stay as they were.

| Leakage out of vctrl, new pump, rshunt = 1e14 | tt | ss | ff |
|---|---|---|---|
| N13, up switch | −0.405 nA | −16.72 nA | −0.008 nA |
| N14, down switch | +0.382 nA | +7.07 nA | +0.021 nA |
| N20, reset stack | 0.000 nA | +0.002 nA | 0.000 nA |
| N21, balance, PMOS 2 fins | +0.229 nA | +9.31 nA | +0.004 nA |
| Sum | +0.207 nA | −0.335 nA | +0.017 nA |
| Drift of vctrl in 1 µs | −8.0 mV | +7.5 mV | −0.9 mV |

## What we tried and left

We first stacked both pump switches and held the node between each pair at the far rail while off (a PMOS lifting the down pair to vdd, an NMOS grounding the up pair). The device on vctrl then sees a reversed gate, and the leak fell to 3, 14 and 4 pA at tt, ss and ff. On the forced search of the DLL's own deck, however, the falling-edge error at zero charge moved from −0.16 to −2.3 ps at tt, and the tdc bench at tt gave a ratio error of 2.32 ps and an INL of 0.37 LSB. The pump moves 8 µA for about 29 ps, so each fC that a middle node shares with vctrl at a switching edge is 125 ps of error. Stacking the up pair alone gave −14 ps and the down pair alone +13 ps. Scaling the pump current and capacitor together (2 and 4 times) with smaller switches moved the offset to between −4 and +3 ps over the corners. We kept the single switches, whose offset is unchanged (−0.11, 0.00 and +0.67 ps at tt, ss and ff with the new balance, against −0.16, +0.11 and +0.67 ps).

A larger loop capacitor would slow the DLL's settling in proportion. At ss it already takes about 27 cycles from the fast rail, and the tdc bench ends its closed-loop runs at 40, so we did not trade settling for drift.

## Simulator shunt

The tdc bench's dropout deck (tdc::dropout_deck) runs with rshunt = 1e14, at which its operating point solves at all three corners (with the old pump it failed at ff with 1e15). Every other deck keeps 1e9, since the whole TDC's operating point fails at ff above that. The closed-loop runs and the forced searches therefore still see about 2 nA of shunt current on vctrl, about 5 aC a cycle, which the pump must return in every lock point that the benches find. We ran the forced search of the DLL's own deck (tdc::dll_loop_lock, from the tdc bench's lock points) once more with rshunt = 1e14, outside the bench:

| Falling-edge error at zero charge | tt | ss | ff |
|---|---|---|---|
| rshunt = 1e9, as in the benches | −0.114 ps | −0.001 ps | +0.674 ps |
| rshunt = 1e14 | +0.215 ps | +0.383 ps | +0.940 ps |

So the shunt moves the DLL's own offset by −0.27 to −0.38 ps. If the whole TDC's lock point moves the same way, the ratio error without the shunt would be about +0.10, +0.07 and +1.15 ps at tt, ss and ff against the printed −0.23, −0.32 and +0.89 ps, so the ff row would miss by more. The whole TDC cannot yet run without the shunt, so the bench keeps it and this share is stated here rather than removed.

## Results

The tdc bench now prints the drift (dll_dropout_drift_mv), the change of τ2 it gives through the whole TDC's forced sensitivity (dll_dropout_tau2_ps), and the move of code 42's threshold in TDC steps (dll_dropout_code42_lsb, the project row tdc_dll_dropout, at most 2). Code 42 is the arbiter X10 against Y6, so its threshold moves by six times the change of τ2. The dropout deck is the DLL's own deck, one 1 µs run a corner from the settled control of the closed loop from the fast rail, with 509 time points and 3.3 CPU seconds at tt.

| Bench run (`signoff sim`, at 375a121 to a7f869b) | Corner | tdc_dll_dropout | Other figures | CPU minutes | Wall minutes |
|---|---|---|---|---|---|
| tdc, stacked switches (not kept), 2 workers | tt | 0.022 LSB | ratio error 2.32 ps, INL 0.37 LSB (both missed) | 12.7 | 6.8 |
| tdc, 2 workers | tt | 1.393 LSB (−7.99 mV) | ratio error 0.232 ps, INL 0.048 LSB, settled in 20 cycles | 12.7 | 7.0 |
| tdc, 1 worker | ss | 0.864 LSB (+7.21 mV) | ratio error 0.315 ps, INL 0.047 LSB, settled in 27 cycles | 15.8 | 15.8 |
| tdc, 1 worker | ff | 0.185 LSB (−0.86 mV) | ratio error 0.888 ps (0.884 before), INL 0.227 LSB, settled in 14 cycles | 14.2 | 14.3 |
| model, 1 worker | tt | drift −9.24 mV, 0.707 ps of τ2 a µs | relock 0.476 µs, cold lock 2.74 µs | 10.4 | 10.4 |
| model, 1 worker | ss | drift −3.94 mV, 0.176 ps of τ2 a µs | relock 0.476 µs, cold lock 3.46 to 3.50 µs | 13.8 | 13.9 |
| model, 1 worker | ff | drift −1.37 mV, 0.164 ps of τ2 a µs | relock 0.476 µs, cold lock 2.95 to 2.96 µs | 13.9 | 14.0 |
| logic | | | 63 cases, r7_untrimmed_13 failed as before | 3.6 | 1.0 |

CPU is the user and system time of the whole `signoff sim` command. Every row of the model bench met its limit at all three corners.

The model bench starts its dropout deck at its own DLL lock point, which its search of three conversions puts at 0.4315, 0.4179 and 0.5075 V at tt, ss and ff, against 0.4015, 0.3980 and 0.3983 V from the tdc bench. Its drift therefore differs from the tdc bench's (at ss it even has the other sign), and the logic bench's parameter sets take the ss and ff drift from the tdc bench instead. The ss, ff and model runs shared the machine with three whole-loop runs, which inflates their CPU times. Every other row of the tdc bench met its limit at all three corners, and the ratio error at ff still misses its 0.6 ps as it did. The ratio error was 0.296, 0.380 and 0.884 ps at tt, ss and ff in the clean-clone run at 15da1b7. It moved little, since the pump's dynamics are unchanged and its lock points moved by the smaller leakage alone, but at ff it is 0.004 ps worse.

The logic bench was also run once outside the sign-off with the old pump's drift (7.06 ps of τ2 a µs) in every parameter set. It gave the same 63 cases with the same single failure, so the bench's dropout cases pass with either drift.

The model bench at tt was also rerun outside the sign-off from its own parameter set with the old drift typed in (7.06 ps of τ2 a µs, so code 42 moved by about 42 ps in the dropout). Relock took 0.476 µs, the same as with the measured drift, because the DLL's return (a time constant of 7.9 ns at tt) ends well before edge search and lock detect do. We therefore left the sequencer as it is.
