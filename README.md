# KADRA

KADRA is a 6.4 GHz integer-N all-digital PLL that makes the forwarded clock of a die-to-die link. It multiplies a 400 MHz reference by N = 14 to 18 (5.6 to 7.2 GHz) and is designed on ASAP7 low-threshold FinFETs at 0.7 V. Its phase detector is a two-dimensional Vernier TDC whose line ratio is held by an analog DLL. A three-stage ring DCO, a TSPC divider, a bias block and a glitch-free clock mux with a CMOS output buffer complete the analog macro. SystemVerilog logic starts the loop from reset (band search, a frequency-locked stage, edge search, TDC gain calibration, DCO gain trim and gear-shifted phase lock through a proportional-integral filter), detects lock, loss of lock and loss of reference, runs the frequency monitor and holds a small register block.

```
                 +-------------------------- kadra_analog ---------------------------+
   REF --2k--+-->| input latch A -> line X (16 x tau1) --------+                        |
             |   |                                             +-> 84 SR latches ------+--> TDC_Q[83:0]
             |   |   +-> input latch B -> line Y (9 x tau2) ---+                        |      |
             |   |   |     TRIM on both lines ^ vce                                      |      |
             |   |   |        DLL (X8 vs Y9 falling edges)                               |      |
             |   |   +-- DIV_CLK <-- divider (4 x 2/3 TSPC, retimed) <--+                |      |
             |   |                                                       |                |      |
             |   |   BAND[6:0], FINE[8:0] ---> ring DCO (3 stages) ------+--> clkmux ---> outbuf --> CLK_OUT
             +---+---------------------------------------------------------^ BYPASS     |      |
                 |   bias: constant-gm, start-up, DCO header, DLL pump                   |      |
                 +----------------------------------------------------------------------+      |
                       ^ BAND FINE DIVN TRIM DCO_EN DLL_EN BYPASS                                |
                 +---- kadra_ctrl (SystemVerilog, co-simulated through d_cosim) -------------<--+
                 |  tdc_capture: capture at REF falling, ones count at the next REF falling     |
                 |  loop_filter: PI filter, FINE registered at REF falling (2.5-cycle delay)    |
                 +------------------------------------------------------------------------------+
```

## Results

Figures are the benches' printed values on schematic transistors, with a 0.15 fF wire load on every local net and ideal passives scaled with the corner. Nothing is extracted from a layout yet. The tdc, tdc_lines, tdc_buffer, tdc_mismatch, calibration, loop and logic figures come from single-bench runs (`signoff sim signoff/kadra.toml BENCH --corner C`) on the TDC as it is built now, and the Run column gives the commit of each, for tt / ss / ff where they differ. A Status that says earlier TDC marks a figure from the clean-clone `signoff run signoff/kadra.toml` through .ci/run at 9e8e28a, made on the starved TDC that came before, because no run on the current TDC has recorded that row yet. doc/runs.rst has the run records.

| Row | Limit | tt | ss | ff | Bench | Run | Status |
|---|---|---|---|---|---|---|---|
| Whole loop, lock from a phase error, against code 42's lag from its own block measurements | 150 ns | 22.5 | not locked | not locked | loop | 0c266e8 | met at tt, not locked at ss and ff, listed |
| Whole loop, power in lock at 6.4 GHz | 32 mW | 0.839 | | | loop | 0c266e8 | met |
| Model from block measurements against transistors, phase-step response | 20 % | 5.6 | | | loop | 0c266e8 | met at tt, not measured at ss and ff, listed |
| Whole loop, captured code against lag (project row) | 2 LSB | 0.56 | | | loop | 0c266e8 | met at tt, not measured at ss and ff, listed |
| Whole loop's TDC step against the blocks' static step (project row) | 5 % | 0.34 | | | loop | 0c266e8 | met at tt, not measured at ss and ff, listed |
| Whole loop, DIV periods not N DCO periods (project row) | 0 | 0 | | | loop | 0c266e8 | met at tt, not measured at ss and ff, listed |
| Whole loop, corrections of the wrong sign (project row) | 0 | 0 | | | loop | 0c266e8 | met at tt, not measured at ss and ff, listed |
| Loss of reference flagged, from the first missing REF edge | 4 periods or less | 3.05 | 3.05 | 3.05 | refloss | 9e8e28a | met, earlier TDC |
| Mux on the whole loop, shortest CLK_OUT phase over both switches | 62 ps or more | 74.45 | 74.5 | 71.22 | mux | 9e8e28a | met, earlier TDC |
| Model, closed-loop bandwidth after gain trim | 14 to 26 MHz | 19.97 | 20.05 | 19.69 | model | 9e8e28a | met, earlier TDC |
| Model, peaking | 2 dB | 1.43 | 1.43 | 1.43 | model | 9e8e28a | met, earlier TDC |
| Model, integrated jitter 1 to 200 MHz (estimate from device noise) | 5 ps (stretch 3.5) | 1.43 | 1.11 | 1.65 | model | 9e8e28a | met, stretch met, earlier TDC |
| Model, lock from cold start (worst start) | 5 µs | 2.78 | 3.51 | 2.96 | model | 9e8e28a | met, earlier TDC |
| Model, relock after a 1 µs dropout, with the DLL's drift | 2 µs | 0.48 | 0.50 | 0.50 | model | 9e8e28a | met, earlier TDC |
| Model bench's fit against the logic bench's parameter set (project row) | 2 % | 0.36 | 0.61 | 0.04 | model | 9e8e28a | met, earlier TDC |
| TDC gain calibration from reset in the model, cal_fail (project row) | 0 | 0 | 0 | 0 | calibration | 9e8e28a | met, earlier TDC |
| TDC gain calibration, step at the trim reached against 2.75 ps (project row) | 2.9 % | 0.53 | 2.04 | 0.44 | calibration | 8367420 | met |
| Logic bench, failed cases | 0 | 2 | | | logic (Icarus) | 787bc19 | missed, listed |
| Frequency monitor, 1 % error flagged | 1 µs | 0.75 | | | logic (Icarus) | 9e8e28a | met, earlier TDC |
| Frequency monitor, flags over 100 µs of lock | 0 | 0 | | | logic (Icarus) | 9e8e28a | met, earlier TDC |
| Logic, outputs unknown after reset | 0 | 0 | | | reset (Icarus) | 9e8e28a | met, earlier TDC |
| Logic flow, routing and antenna violations | 0 | 0 | | | flow | 9e8e28a | met, earlier TDC |
| Logic flow, worst setup slack over the slow and fast libraries, 5 % derate | 0 ns or more | 0.326 | | | flow | 9e8e28a | met, earlier TDC |
| Logic flow, worst hold slack over the slow and fast libraries, 5 % derate | 0 ns or more | 0.020 | | | flow | 9e8e28a | met, earlier TDC |
| DCO lowest frequency | 5.6 GHz or less | 2.885 | 1.795 | 4.927 | dco | 9e8e28a | met, earlier TDC |
| DCO highest frequency | 7.2 GHz or more | 14.448 | 8.944 | 23.342 | dco | 9e8e28a | met, earlier TDC |
| DCO least band overlap | 10 % or more | 47.9 | 53.5 | 38.3 | dco | 9e8e28a | met, earlier TDC |
| TDC step after DLL settling | 3.0 ps or less | 2.728 | 2.738 | 2.733 | tdc | b87d61c / 8367420 / 787bc19 | met |
| TDC range | 200 ps or more | 226.4 | 227.2 | 226.8 | tdc | b87d61c / 8367420 / 787bc19 | met |
| TDC trim code after DLL settling (project row) | 1 to 30 | 16 | 30 | 4 | tdc | b87d61c / 8367420 / 787bc19 | met |
| TDC INL with no mismatch (project row) | 0.3 LSB | 0.290 | 0.307 | 0.519 | tdc | b87d61c / 8367420 / 787bc19 | met at tt, missed at ss and ff, listed |
| TDC rising-edge ratio error (project row) | 0.6 ps | 1.362 | 1.675 | 2.548 | tdc | b87d61c / 8367420 / 787bc19 | missed, listed |
| DLL control's swing over a conversion (project row) | 2 mV | 1.722 | 1.550 | 3.213 | tdc | b87d61c / 8367420 / 787bc19 | missed at ff, listed |
| DLL control step's effect on rising against falling edges (project row) | 10 % | 3.87 | 3.86 | 8.87 | tdc | b87d61c / 8367420 / 787bc19 | met |
| DLL closed-loop lock points from both rails (project row) | 0.2 LSB | 0.000 | 0.023 | 0.000 | tdc | 9e8e28a | met, earlier TDC |
| DLL closed-loop lock point against the forced search (project row) | 0.2 LSB | 0.115 | 0.152 | 0.134 | tdc | b87d61c / 8367420 / 787bc19 | met |
| Code 42's move after 1 µs with the reference stopped (project row) | 2 LSB | 0.056 | 1.269 | 0.026 | tdc | b87d61c / 8367420 / 787bc19 | met |
| TDC reset margin over three conversions (project row) | 0.15 ns or more | 0.400 | 0.174 | 0.562 | tdc | b87d61c / 8367420 / 787bc19 | met |
| Line Y's reach about 8/9 tau1, rising edges (project row) | 1 % or more | 1.461 | 0.802 | 2.373 | tdc_lines | 16238ed / b87d61c / b87d61c | missed at ss, listed |
| Line Y's reach about 8/9 tau1, falling edges (project row) | 1 % or more | 1.613 | 0.946 | 2.590 | tdc_lines | 16238ed / b87d61c / b87d61c | missed at ss, listed |
| Largest stage delay off its line's mean (project row) | 0.1 LSB | 0.143 | 0.169 | 0.125 | tdc_lines | 16238ed / b87d61c / b87d61c | missed, listed |
| TDC INL over 10 mismatch seeds, worst | 1.5 LSB | 1.271 | 1.458 | 1.215 | tdc_mismatch | 720bc63 / 8367420 / 787bc19 | met |
| Arbiter offset spread over the seeds (project row) | 0.35 ps | 0.452 | 0.626 | 0.371 | tdc_mismatch | 720bc63 / 8367420 / 787bc19 | missed, listed |
| TDC step over the seeds, worst (project row) | 3.0 ps or less | 2.750 | 2.762 | 2.756 | tdc_mismatch | 720bc63 / 8367420 / 787bc19 | met |
| TDC range over the seeds, least (project row) | 200 ps or more | 225.3 | 226.2 | 225.3 | tdc_mismatch | 720bc63 / 8367420 / 787bc19 | met |
| Seeds at an end trim code / at a DLL rail (project rows) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | tdc_mismatch | 720bc63 / 8367420 / 787bc19 | met |
| TDC thresholds composed against whole-TDC conversions, one seed (project row) | 0.2 LSB | 0.098 | 0.050 | 0.386 | tdc_mismatch | 720bc63 / 8367420 / 787bc19 | missed at ff, listed |
| Conversions read against the composed code, misses (project row) | 0 | 0 | 0 | 0 | tdc_mismatch | 720bc63 / 8367420 / 787bc19 | met |
| One line buffer's delay spread over 100 mismatch seeds (project row) | 1.2 % | 0.670 | 0.733 | 1.064 | tdc_buffer | 720bc63 / b87d61c / b87d61c | met |
| Divider, wrong periods (N = 14, 16, 18, slips to 13, 15, 17 and 19) | 0 | 0 | 0 | 0 | divider | 9e8e28a | met, earlier TDC |
| Divider, wrong periods at the DCO's lowest frequency (project row) | 0 | 0 | 0 | 0 | divider | 9e8e28a | met, earlier TDC |
| Divider, highest input, lower of N = 14 and N = 17 (project row) | 14 GHz or more | 22.6 | 16.7 | 28.5 | divider | 9e8e28a | met, earlier TDC |
| Mux bench, shortest output phase while switching (project row) | 62 ps or more | 75.9 | 74.0 | 72.6 | clkmux | 9e8e28a | met, earlier TDC |

The loop, refloss and mux rows come from schematic transistors with the logic co-simulated, the whole transistor loop at every corner. The model rows come from the phase-domain model fitted to block measurements made on transistors at the same corner, the loop bench's model comparison from blocks measured beside its own run with the RTL co-simulated, and the jitter is an estimate from simulated sensitivities and device noise. The logic rows come from the logic bench in Icarus, and the flow rows from the stock OpenROAD flow's own reports.

The filter runs in whole REF cycles, so FINE moves 2.5 reference cycles after the sampled edge, and the loop is tuned to G = 0.145 with a 1.7 MHz zero (doc/notes/filter-pipeline.md). Every whole-loop run starts from the preset table (preset_cached = 1), with the logic in the state that a long lock at the preset codes leaves, and runs at a 3 ps maximum step; the table was made again on the full-overdrive TDC (doc/runs.rst). At ss and ff the loop came down to code 41 (ff: 40) and sat there, 1.7 to 2.2 steps below the worker's lag of code 42, so it did not hold the 2-step window for 16 cycles and the loop bench stopped before its other figures (doc/notes/loop-tail-full-overdrive.md).

The TDC's line buffers switch at full overdrive, each inverter device six parallel instances, and one TRIM bank of MOS gates on every buffer of both lines sets tau1 and tau2 together (doc/notes/tdc-full-overdrive.md). The DLL settles from either rail in 14 to 29 ns. The rising-edge ratio error, and with it the INL with no mismatch at ss and ff, comes from the tap-0 drivers, which are the next fix (doc/notes/tdc-trim-line-kick.md). The arbiters' offset spread is set mostly by their input NMOS pair (doc/notes/tdc-arbiter-offset.md).

The planted logic fault (the frequency monitor's compare made one-sided) is aimed at the freqmon_latency row. The planted trim fault (the bank devices of the top trim bit, in both line buffers, wired to the other line of the bit's pair, so that the bit acts inverted) is aimed at the calibration bench's calibration_fail row; on a patched copy at tt the RTL's TDC gain calibration ended on code 31 and raised cal_fail (doc/runs.rst). The planted circuit fault (line Y's second inverter drawn at line X's strength) is aimed at the tdc_lines bench's tdc_lines_reach_rise row. That row already misses at ss without the fault, so the clean-clone run at f2d088d could not judge the catch, and the fault is listed until the row is met. The layout fault, the wire-load study, the crossings and the datasheet are not built yet. They stand in signoff/pending with their reasons, with every row still missed. A one-off run at ff and 125 °C, outside the benches, gave a shortest CLK_OUT phase in DCO mode below the mux row's 62 ps before any bypass request, at 0.735 V and at 0.665 V, because the DCO's output duty falls there. It is listed with the crossings.

Only `SIGNOFF PASS` on the last line of `signoff run signoff/kadra.toml` is signed off. The sign-off runs here end at best in `SIGNOFF OPEN`, with every failing row of the spec check listed in signoff/pending with its reason; CI prints that list.

## Blocks

| Block | Cell or level | Devices | What it does |
|---|---|---|---|
| DCO | dco | 83 | Three-stage ring with a NAND enable, a 2-bit header range (band6:band5), a 5-bit capacitor bank (band4:band0) and a 9-bit fine array. A larger BAND raises the frequency and a larger FINE lowers it, by about 0.37 MHz a step at 6.4 GHz (tt). |
| TDC | tdc (hand-written), tdc_buf_x, tdc_buf_y, tdc_buf_drive, tdc_trimdrv | 2,200 | Two-dimensional Vernier with K = 8: line X of 16 buffers (tau1 = 24.75 ps), line Y of 9 buffers (tau2 = 22 ps), 84 arbiters at m x 2.75 ps, m = 0 to 83. Every tap drives 10 arbiter inputs. Each buffer is two equal inverters at full overdrive whose delay is set by their loads, each inverter device six parallel instances, line Y's 28 fins against line X's 25. One 5-bit bank of MOS gates on both nodes of every buffer of both lines sets tau1 and tau2 together (TRIM, a higher code faster). |
| DLL | dll_pd, dll_cp, dll_follower | inside tdc | Compares the falling edges of X8 and Y9 every cycle and trims line Y's residual of a few percent through MOS gates on both nodes of every line Y buffer, driven by a source follower from the loop capacitor. dll_en low holds the control at the fast end. |
| Divider | divider (hand-written) | 182 | Four 2/3 TSPC cells (divides 8 to 31) and a DCO-clocked retiming flop. While N is below 16 the fourth cell is held at the start of a full count. DIV_CLK is a pulse one DCO period wide. |
| Bias | bias | 6 | Constant-gm reference with a diode start-up. It feeds the DLL pump and its follower. The TDC's lines take no bias current, and the DCO's header is set by its range bits. |
| Clock mux | clkmux | 82 | Glitch-free 2:1 mux with two-flop synchronisers on each clock's falling edges. |
| Output buffer | outbuf | 8 | Taper of 2, 6, 16 and 40 fins into 50 fF. |
| Logic | rtl/kadra_ctrl.sv | | tdc_capture, loop_filter, sequencer, freq_counter, ref_watchdog, freq_monitor and reg_block, with gray_crossing and reset_sync for the clock-domain crossings. |

The whole analog macro, kadra_analog, holds 2,561 transistors.

## Analog macro ports

| Port | Direction | Width | Description |
|---|---|---|---|
| vdd, vss | supply | 1 | 0.7 V |
| ref | in | 1 | 400 MHz reference with a 50 % duty cycle. A longer high phase delays the end of the TDC's reset, and at ss a duty cycle a few percent above 50 % lets the reset cut the REF set. |
| clk_out | out | 1 | Output clock, loaded by 50 fF |
| band6 to band0 | in | 7 | Range (band6:band5) and capacitor bank |
| fine8 to fine0 | in | 9 | Fine code |
| divn4 to divn0 | in | 5 | Divider modulus, taken at each DIV_CLK rising edge for the next period |
| trim4 to trim0 | in | 5 | Line X trim, a larger code gives a shorter tau1 |
| dco_en, dll_en, bypass | in | 1 | Enables and the mux request (high selects ref) |
| q0 to q83 | out | 84 | Arbiter outputs, q<sub>m</sub> high when DIV lags REF by more than m steps |
| div_clk | out | 1 | Divided clock |
| mux_state | out | 1 | High while clk_out follows ref |

## Logic

The TDC code is captured at REF falling. Its ones count and the error against the target are registered at the next REF falling, and the PI sum registers FINE at the REF falling after that, so FINE moves 2.5 reference cycles after the sampled REF edge and every stage has a whole cycle on the kit's slow library. The sequencer reads the count at REF rising, two cycles after the conversion. A count above the lock target of 42 lowers FINE, which speeds the DCO up. The filter has four gears (K_P times 1.5, 1.25, 1.125 and 1, K_I times 2.25, 1.5, 1.25 and 1), and the final gear with unity multiplier gives K_P = 82/32 and K_I = 70/1024, a loop gain G of 0.145 a cycle and a zero at 1.7 MHz. K_P and K_I are multiplied by the gain multiplier whenever the gear or the multiplier changes. The band leaves the logic at REF falling, on the same edge as the FINE preset that offsets a band step in lock (doc/notes/filter-pipeline.md).

From reset the sequencer runs the steps below, each setting a done flag. Reset clears them all. An accepted write of a new N clears those of band search, the FLL and the DCO gain trim and restarts from band search, from the failed state too. After a reference dropout it resumes at the first unfinished step, with edge search and wide phase lock first. In lock, FINE near an end steps the band by one with the integrator shifted by the measured bank step, and a lost lock with the reference present restarts from the FLL. cal_fail is raised when FINE stays pinned on an end band, when the trim search ends on an end code, or when a step's cycles pass twice its budget. A step counts its cycles from its first entry, summed over its entries, until the sequence locks or begins again (at reset, a new N, the return of the reference, a lost lock, or a band hand-over back to the FLL, of which there are at most two), so a loop between two steps also ends in cal_fail. cal_fail stands for the failed state and stays up until reset or an accepted new N, which clears it as the sequence restarts; CLEAR does not touch it. On loss of reference the filter restores the FINE code of four updates before and holds it, so the output keeps running.

| Code | State (STATUS 15:11) | What happens |
|---|---|---|
| 0 | Settle | DLL and bias start from reset, trim at mid-scale, 80 reference cycles |
| 1 | Range search | 16-cycle counts, range from the lowest upward |
| 2 | Bank search | Seven steps of a radix-below-2 search over the 5-bit bank, 56-cycle counts |
| 3 | FLL | Frequency loop on FINE from the code's slope and the counter, band hand-over at most twice |
| 4 | Edge search | One N±1 step, then a wait for the conversion that shows it, 8 cycles a step |
| 5 | Wide phase lock | Widest gear, target code 42 |
| 6 | TDC gain calibration | Target code 12, one N+1 cycle per trial, line X trim searched in 5 steps |
| 7 | DCO gain trim | Filter frozen, FINE stepped, code slope measured, multiplier set for G = 0.145 |
| 8 | Gear shift | Three steps to the final gear |
| 9 | Lock detect | Code within ±2 of target for 16 cycles |
| 10 | Locked | |
| 11 | Holdover | Reference lost, FINE held |
| 12 | Failed | cal_fail raised |

The reference watchdog runs in the DIV domain and flags a missing reference within four reference periods while DIV runs at the REF frequency (3.05 periods in lock in the logic bench). Its limit is measured only over DIV windows in which it raised no flag, so a second loss soon after a return is flagged as fast as the first (3.05 periods after 1 to 20 returned periods in the logic bench). The frequency monitor counts the phase slip of the DCO against N times REF, in DCO cycles, with a ±1 dead zone over its horizon, and raises the frequency alarm when the slip passes the threshold. It is held while the reference is lost and starts a new horizon on its return, so a dropout of any length raises no alarm. With its reset settings (threshold 2 slips, horizon 1 µs) the logic bench saw a 1 % frequency error flagged within 0.53 µs (+1 %) and 0.75 µs (−1 %). By construction it never flags an error below 0.5 %. The bypass request reaches the mux only while both REF and the DCO run.

| Address | Register | Access | Fields |
|---|---|---|---|
| 0 | CTRL | RW | 0 enable (reset 1, 0 holds the filter and pauses the sequencer), 5:1 N (reset 16, values outside 14 to 18 are refused and flagged), 6 bypass request, 7 monitor enable (reset 1) |
| 1 | STATUS | RO | 0 locked, 1 lost lock (sticky), 2 reference lost (sticky), 3 frequency alarm (sticky), 4 calibration failed, 5 mux state, 6 N refused (sticky), 8 code 0, 9 code 84, 15:11 sequencer state |
| 2 | CODES | RO | 15:9 band, 8:0 fine |
| 3 | TRIMS | RO | 14:5 gain multiplier, 4:0 trim |
| 4 | LOOP | RW | 7:0 K_P (5 fractional bits, reset 82), 15:8 K_I (10 fractional bits, reset 70) |
| 5 | MONITOR | RW | 3:0 alarm threshold in slips beyond the dead zone (reset 2), 7:4 horizon in 0.1 µs (reset 10) |
| 6 | CLEAR | WO | Any write clears the sticky flags whose source is low |

Reads return one REF cycle after the address is set, and unused addresses read 0. STATUS keeps reference lost sticky because the register port runs on REF and could not show it otherwise.

## How the loop benches run

The loop bench (benches/loop.tcl) runs the macro with the logic co-simulated in Icarus through d_cosim and the logic built with PRESET_LOCK, which starts it in phase lock at the final gear on the preset codes, in the state a long lock leaves (locked, every step done, the DCO running, the watchdog's lock limit), with the gain multiplier at unity and the bank step at its unmeasured default, which only a lock can measure. Its outputs reach the macro through bridges with 10 ps edges behind 2 kOhm, and REF comes from a source with 20 ps edges and a 50 % duty cycle behind the same resistance. The bench stands in for the logic's calibrations with preset codes: the band and fine code for 6.4 GHz, refined on a free run of the whole macro, the trim that line X's search picks at the corner, and the DLL's lock point from a secant search. These searches cost about 20 minutes a run, so their results are kept in a table (benches/presets.txt, written by scripts/presets.tcl from the runs' own preset.txt files), one entry a corner, keyed by a hash of the netlists' content, the corner's header, the searches' settings and the Tcl libraries that run the searches. A run whose key matches takes the entry and prints preset_cached = 1. Any other run searches afresh and prints preset_cached = 0, and every run checks its DIV edges against the entry's free run up to the first FINE update. The macro alone, with the logic's reset codes on fixed sources, the ring node held low and the DLL control at its lock point, is solved for its operating point, which ngspice's wrnodev writes as .ic lines for every node. The loop's transient then solves its own operating point with every node held at that state, so the devices' charges start where the voltages are (with `uic` they start from nothing and the first step kicks every bias line, doc/notes/loop-start-charge-kick.md). REF runs two cycles with the logic in reset, and the first REF edge that the filter acts on is placed 30 ps behind the nominal lag of the lock code (42 steps of 2.75 ps). Lock is the first cycle from which the phase error, taken from the REF and DIV waveforms at the TDC inputs, stays within 2 TDC steps (5.5 ps) of code 42's lag from the worker's block measurement for the rest of the run, at least 16 cycles. The run ends inside the integrator's tail, so its own last cycles are no reference, and the bench prints the last cycle's distance from code 42's lag as residual_ps (doc/notes/loop-moving-reference.md). The bench also prints code_lag_error_lsb, count_errors (DIV periods that are not N DCO periods) and sign_errors (cycles whose FINE update does not oppose a move of the code).

Beside the whole-loop transient a worker (benches/lib/blocks.tcl) measures the blocks at the preset codes: the TDC's thresholds from one whole-TDC conversion's tap times at the preset trim and DLL control, with DIV from the divider's retiming flop and the mux's input on REF as in the loop, and the arbiter offsets searched on their own decks, the DCO's period 48 fine codes either side of the preset, and the divider's delay. The phase-domain model built from these alone gives model_error_pct against the transistor run's response to the same step, each response taken from its own code 42 lag. The TDC step that the whole loop shows, the inverse slope of its codes on their lags from the fourth conversion on, is compared with the worker's static step as tdc_gain_error_pct. The bench also prints each cycle's code against the code that the worker's thresholds give its lag (doc/notes/loop-start-charge-kick.md).

The whole transistor loop runs 30 acted-on cycles at every corner, the span of the model comparison, which also leaves 16 cycles of hold after lock at ff (cycle 9). It takes over the 30 CPU minutes a corner after which the specification allows two shorter runs in its place, but those two runs (a settling run with the DCO and divider event-driven, and ten whole-loop cycles started in lock) took more CPU time together than the whole loop, so they were dropped. The whole-loop transients (loop, refloss, mux and the presets' free run) take a 3 ps maximum step, and the block decks of the preset searches 2 ps, all with a damped trapezoid (`.option xmu=0.45`). At 3 ps the codes of each cycle stayed within one code of a 2 ps run at every corner (doc/notes/loop-bench-step.md).

The refloss and mux benches start the whole transistor loop in lock the same way (benches/lib/inlock.tcl), at every corner. refloss stops REF after four locked cycles and counts the reference periods from the first missing edge to ref_lost. mux writes CTRL to ask for the bypass and later for the DCO, and takes CLK_OUT's shortest high or low phase over both switches.

## Model

The model bench (model/bench.tcl) measures the blocks at its corner on transistors (every band at fine 0 and 511, line X's step at trim codes 0 to 31, the divider's delay, and at the lock trim the DLL's lock point on its own deck, both line decks and every arbiter's offset), fits the model and runs it. The model's TDC thresholds are the least-squares line through the thresholds composed from the line decks' tap times and the arbiter offsets (doc/notes/model-dll-lock-point.md). The model is a phase-domain ngspice loop with a Verilog-A DCO and divider compiled by OpenVAF, 84 comparators at the measured thresholds and the project's RTL in d_cosim. Its decks run two at a time, each in a folder of its own. It prints the closed-loop bandwidth and peaking from the fitted gains, the RTL's 2.5-cycle delay and the trimmed multiplier, checked against its own phase-step response, the cold-start and relock times, and the integrated jitter from the noise budget (model/noise.tcl and model/noise_budget.py). The jitter is an estimate from the DCO's simulated impulse sensitivity (40 charge kicks in one transient) and device noise from .noise at 16 points of the cycle, with the TDC, DLL, divider, mux and buffer terms estimated from their devices' noise. ngspice's devices are silent in transient, so no bench run gives random jitter directly; `make noise-check` runs the DCO with seeded device noise currents as an independent check of the estimate (doc/runs.rst). The model bench also prints its largest difference from the logic bench's committed parameter set for its corner (logic_params_diff_pct). doc/phase_noise.png shows the phase noise by source and doc/dco_tuning.png the DCO's tuning curves.

The calibration bench (benches/calibration.tcl) measures line X's step at trim codes 0, 8, 16, 24 and 31 and at the code nearest 2.75 ps, and runs the RTL from reset at N = 16 in the phase-domain model with those steps and the rest of the logic bench's parameter set for the corner. It prints the trim code that the TDC gain calibration reached, cal_fail and the step at that code from its own line X deck against 2.75 ps.

The tdc_lines bench (benches/tdc_lines.tcl) runs the line decks cut from the TDC's assembly at trim code 16, where the sequencer settles the DLL before the trim search: line X, and line Y with the DLL's control forced to 0 V (the follower off, the slow end) and to vdd (the fast end). Each edge has a deck of its own started at rest, the falling one from an input latch set at the operating point and cleared by a source. The bench prints every stage delay on both edges, tau1 and tau2, the margin by which 8/9 tau1 lies inside line Y's range on each edge, and the largest difference of a stage from its line's mean. In single runs at tt, ss and ff it took 1.45, 1.31 and 1.83 CPU minutes. The stage deviation (0.29 to 0.32 LSB against 0.1) misses at every corner, mostly from the kick of the TRIM bank on the trim lines (doc/notes/tdc-trim-line-kick.md), and the falling-edge reach misses at ss (0.75 % against 1 %). Both are listed in signoff/pending.

The logic bench (benches/logic.tcl) is self-checking SystemVerilog in Icarus. It closes the loops around a real-number model of the macro with the model's equations and the three parameter sets that the model bench fitted at tt, ss and ff (tests/cases/logic_params_*.txt, copied from the model bench's model_params.txt), so 100 µs of lock takes seconds. Each case prints one line, and the case groups run side by side in four simulators.

The flow bench (benches/flow.tcl) runs OpenROAD-flow-scripts' stock flow for kadra_ctrl on asap7 with two threads (scripts/flow.tcl, settings, SDC and final-report hook in flow/), then reads the flow's own reports. It prints the routing DRC and antenna violations, the worst setup and hold slack over the slow and fast libraries with a 5 % derate, the cells, their area and the power with both clocks at 400 MHz. On the pipelined filter it routes with no violation and meets setup by 0.34 ns and hold by 0.02 ns over both libraries (doc/notes/logic-flow.md). A run takes about 23 minutes and 40 CPU minutes.

## Using it

On a fresh machine of the project's kind (the ASAP7 kit under `$PDK_ROOT`, ngspice 45, xschem, Icarus Verilog, Yosys and the sign-off command `signoff` installed):

| Command | What it does |
|---|---|
| `make` | Exports the netlists, checks the RTL and runs the main job, the whole transistor loop at tt (`signoff sim signoff/kadra.toml loop --corner tt`) |
| `make test` | Runs the project's own tests, then `signoff run signoff/kadra.toml` on every bench at every corner |

`.ci/run` calls `make test`. The project needs the sign-off command `signoff`, which judges every row of the specification from the benches' printed figures. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

`make test` took 67 minutes from a clean clone through .ci/run at 15da1b7 on an idle 8-core machine, 54 of them for the benches and 12 for the two planted faults (doc/runs.rst).

Other targets: `make netlist`, `make rtl`, `make flow` (the logic's stock OpenROAD flow in build/flow), `make unit` (own tests only), `make plots` (regenerates the PNG plots in doc/), `make loop CORNER=ss`, `make noise-check CORNER=tt` (the DCO's period jitter with injected device noise against the noise budget, outside CI; doc/runs.rst).

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/cells/*.tcl | Leaf cell descriptions, one block a file, with the reason for each size |
| xschem/*.sch | Leaf schematics, generated from the descriptions by scripts/schgen.tcl |
| spice/ | Hand-written levels above the leaves: tdc, divider, kadra_analog |
| rtl/ | Synthesisable SystemVerilog of the logic |
| flow/ | Settings, SDC and final-report hook of the logic's stock OpenROAD flow |
| benches/ | Command benches run by `signoff`, and their measurement code in benches/lib |
| model/ | Phase-domain loop model (Verilog-A DCO and divider, block measurements and fit) and noise budget |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | Tests of the measurement code and the RTL unit benches |
| doc/ | Design review table, run records, design notes and plots |

## Writing a leaf cell

A leaf is described in Tcl, one device or port a line, and `make netlist` turns each description into an xschem schematic and then into a SPICE subcircuit. Every local net of every subcircuit, hand-written levels included, gets exactly one `{cwire}` capacitor at export. Devices are `nmos_lvt` and `pmos_lvt` sized by `nfin`, instance names start with N, and ideal resistors and capacitors scale with `rscale` and `cscale`.

```
pin in a
pin out y
pin io vdd
pin io vss
pmos N1 {y a vdd vdd} 2 "reason for the size"
nmos N2 {y a vss vss} 2
cap  C1 {y vss} {cscale*1.5f}
res  R1 {a b} {rscale*20k}
note "text placed on the sheet"
```
