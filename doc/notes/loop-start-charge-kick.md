# First conversions misread after a uic start

The whole-loop decks loaded the macro's operating point as `.ic` lines and ran the transient with `uic`. At a constant lag the first conversions the filter acted on still read 2 to 4 codes off (54, 51 and 50 at tt where the lag gave 52.5), and those cycles alone put code_lag_error over its 2 LSB at tt and ff.

A 10-cycle run of the loop deck at tt with the logic held in reset showed the cause. With `uic`, ngspice takes the node voltages from the `.ic` lines but starts the devices' charges from nothing, so the first 10 fs step drew 0.54 A from the supply. Every node was kicked at once: REF's input node jumped to 0.49 V, the line X and line Y header bias lines (vbpx, vbpy) to 58 and 44 mV above their written values, and the first cycle's DLL comparison then pushed the control from 0.402 to 0.412 V. Line Y's stage delay sat at 21.3 ps instead of 22.0 ps for three cycles and came back over the next six as the DLL pulled the control down again, which is the drift of the first codes.

The same deck without `uic` lets ngspice solve the transient's operating point with every node held at its written value. That converged at once, even with the logic co-simulated, because every node is held. The supply drew its normal 1 mA at the first step, every bias line and the DLL control stayed at their written values, and the first conversion after the settling cycle already had line X at 24.75 ps and line Y at 21.95 ps a stage, as in steady operation.

Every whole-loop deck (loop, refloss, mux and the presets' free run) now starts this way. The free run's DIV edges moved by about 3 ps with the change, so the preset table's version was raised and every entry made again.

## Steady offset against the lag

From the first good conversion on, the codes sit about 1.3 steps below the lag over 2.75 ps (code 39 at 111.1 ps at tt). Input latch A's output follows REF by 47.8 ps and input latch B's follows DIV_CLK by 45.3 ps. REF reaches the macro through the 2 kOhm source with a 12.5 ps 20-80 % edge, while DIV_CLK comes from the retiming flop with a 2.9 ps edge, and the slower edge delays latch A by 2.5 ps, about 0.9 of a step. The rest is the line ratio and the arbiters' own offsets, which the tdc bench prints as ratio_error_ps and arbiter_offset_ps. The offset is a fixed phase between REF and DIV_CLK in lock and does not change the loop's gain.

## Offset against the blocks' thresholds

The loop bench now measures the TDC beside the whole loop, at the preset trim and DLL control, and prints each cycle's code less the code that those thresholds give the cycle's lag. The first three conversions after the start sit no further from the thresholds than the later ones, so nothing is left of the misread start. The later ones read 0.8 to 0.9 of a step low on average, the same offset as above seen from the thresholds' side (figures by corner in doc/runs.rst).

The offset comes from the edge rates at the input latches. The worker's conversion, like the tdc bench's, drives REF and DIV from sources with 20 ps edges behind 2 kOhm, which gives 8.1 ps from 10 % to 50 % at the TDC's div input. In the loop the retiming flop drives DIV_CLK with 2.1 ps from 10 % to 50 %. Lags are taken at mid-supply, and the input latches switch above it, so a slower edge reaches them later. A one-off conversion at tt (trim 16, control 0.40141 V) with DIV from a 3 ps edge behind 100 Ohm (1.2 ps from 10 % to 50 %) moved every line Y tap 3.0 ps earlier against DIV's mid-supply crossing, and line X not at all. That raises every threshold by 3.0 ps, about 1.1 steps. The loop's DIV_CLK edge lies between the two, which fits the 0.8 to 0.9 step seen. The offset is the same for every code, so the step and the loop's gain are unchanged, which the whole loop's fitted step confirms (loop_tdc_gain).

The worker's conversion now drives DIV from the divider's retiming flop and loads REF with the mux's inverter, as the loop does (doc/notes/loop-moving-reference.md). At tt the later conversions then sat 0.04 step from the worker's thresholds, and the first three still read one code above the later ones.
