# KADRA

KADRA is a 6.4 GHz integer-N all-digital PLL that makes the forwarded clock of a die-to-die link. It multiplies a 400 MHz reference by N = 14 to 18 (5.6 to 7.2 GHz) and is designed on ASAP7 low-threshold FinFETs at 0.7 V. Its phase detector is a two-dimensional Vernier TDC whose line ratio is held by an analog DLL. A three-stage ring DCO, a TSPC divider, a bias block and a glitch-free clock mux with a CMOS output buffer complete the analog macro. SystemVerilog logic captures the TDC code and runs the proportional-integral loop filter.

```
                 +-------------------------- kadra_analog ---------------------------+
   REF --2k--+-->| input latch A -> line X (16 x tau1, TRIM) --+                        |
             |   |                                             +-> 84 SR latches ------+--> TDC_Q[83:0]
             |   |   +-> input latch B -> line Y (9 x tau2) ---+                        |      |
             |   |   |                      ^ vctrl                                      |      |
             |   |   |        DLL (X8 vs Y9 falling edges)                               |      |
             |   |   +-- DIV_CLK <-- divider (4 x 2/3 TSPC, retimed) <--+                |      |
             |   |                                                       |                |      |
             |   |   BAND[6:0], FINE[8:0] ---> ring DCO (3 stages) ------+--> clkmux ---> outbuf --> CLK_OUT
             +---+---------------------------------------------------------^ BYPASS     |      |
                 |   bias: constant-gm, start-up, line X trim DAC, DLL pump             |      |
                 +----------------------------------------------------------------------+      |
                       ^ BAND FINE DIVN TRIM DCO_EN DLL_EN BYPASS                                |
                 +---- kadra_ctrl (SystemVerilog, co-simulated through d_cosim) -------------<--+
                 |  tdc_capture: capture at REF falling, ones count at REF rising               |
                 |  loop_filter: PI filter, FINE registered at REF falling (1.5-cycle delay)    |
                 +------------------------------------------------------------------------------+
```

## Results

Figures come from `signoff run signoff/kadra.toml`, run through .ci/run in a clean clone, on schematic transistors with a 0.15 fF wire load on every local net and ideal passives scaled with the corner. Nothing is extracted from a layout yet. The bench is named in each row, and doc/runs.rst has the run records.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| Whole loop, lock from a 30 ps phase error | 150 ns | 17.5 | not built | not built | loop | met at tt, ss and ff listed |
| Whole loop, power in lock at 6.4 GHz | 32 mW | 0.597 | | | loop | met |
| Whole loop, captured code against lag (project row) | 2 LSB | 1.95 | | | loop | met |
| DCO lowest frequency | 5.6 GHz or less | 2.885 | 1.795 | 4.927 | dco | met |
| DCO highest frequency | 7.2 GHz or more | 14.445 | 8.942 | 23.314 | dco | met |
| DCO least band overlap | 10 % or more | 47.2 | 54.3 | 37.1 | dco | met |
| TDC step after DLL settling | 3.0 ps or less | 2.757 | 2.761 | 2.766 | tdc | met |
| TDC range | 200 ps or more | 228.8 | 229.1 | 229.5 | tdc | met |
| TDC INL with no mismatch | 0.3 LSB | 0.120 | 0.213 | 0.307 | tdc | missed at ff, listed |
| TDC rising-edge ratio error | 0.6 ps | 0.044 | 0.657 | 1.020 | tdc | missed at ss and ff, listed |
| DLL lock points from both rails | 0.2 LSB | 0.023 | 0.007 | 0.003 | tdc | met |
| Divider, wrong periods (N = 14, 16, 18, 15-16-15, 16-15-16) | 0 | 0 | 0 | 0 | divider | met |
| Divider, highest input at N = 14 | 14 GHz or more | 22.3 | 16.7 | 28.9 | divider | met |
| Mux, shortest output phase while switching | 62 ps or more | 77.6 | 75.9 | 77.8 | clkmux | met |
| Logic, outputs unknown after reset | 0 | 0 | | | reset (Icarus) | met |

The whole loop on transistors locks at tt in 17.5 ns (7 reference cycles) from 27 ps behind its settled lag of 117.3 ps, and draws 0.597 mW in lock (about 62 minutes of wall time for the bench, 46 CPU minutes for its main transient). It starts from the macro's operating point, so the bias, the mirrors and the DLL are at their working point when REF starts, and the TDC's code follows the lag from the second conversion on. The codes read 0.7 to 1.95 steps below lag/2.75 ps throughout, so the loop holds code 42 at 117 ps rather than 115.5 ps. In a 12 ns run from the same state with the logic in reset (made while the start was being debugged, outside the benches), x0 followed REF by 47.6 ps while y0 followed DIV by 45.1 ps, and the closed DLL held 9·τ2 at 194.8 ps against 8·τ1 at 198.8 ps. Both shift the thresholds up. The tdc bench does not close the DLL yet, so its closed-loop lock point is still to be measured there (L6 in doc/design_review.rst). doc/runs.rst records the run and its cost.

The TDC INL over mismatch, every model row (bandwidth, peaking, jitter, cold start, relock), the model agreement, loss of reference, the mux on the whole loop, the logic bench with the frequency monitor and the logic's flow are not built yet. They stand in signoff/pending with their reasons.

Only `SIGNOFF PASS` on the last line of `signoff run signoff/kadra.toml` is signed off. The current verdict is `SIGNOFF OPEN`: the rows and parts still open are listed in signoff/pending with their reasons, and CI prints that list.

## Blocks

| Block | Cell or level | Devices | What it does |
|---|---|---|---|
| DCO | dco | 83 | Three-stage ring with a NAND enable, a 2-bit header range (band6:band5), a 5-bit capacitor bank (band4:band0) and a 9-bit fine array. A larger BAND raises the frequency and a larger FINE lowers it, by about 0.37 MHz a step at 6.4 GHz (tt). |
| TDC | tdc (hand-written) | 1,392 | Two-dimensional Vernier with K = 8: line X of 16 buffers (tau1 = 24.75 ps, 5-bit trim), line Y of 9 buffers (tau2 = 22 ps, held by the DLL), 84 arbiters at m x 2.75 ps, m = 0 to 83. Every tap drives 10 arbiter inputs. |
| DLL | dll_pd, dll_cp, dll_vi | inside tdc | Compares the falling edges of X8 and Y9 every cycle and sets line Y's bias. dll_en low holds the control at the fast end. |
| Divider | divider (hand-written) | 182 | Four 2/3 TSPC cells (divides 8 to 31) and a DCO-clocked retiming flop. While N is below 16 the fourth cell is held at the start of a full count. DIV_CLK is a pulse one DCO period wide. |
| Bias | bias | 6 | Constant-gm reference with a diode start-up. It feeds the line X trim DAC, the line Y bias and the DLL pump. |
| Clock mux | clkmux | 82 | Glitch-free 2:1 mux with two-flop synchronisers on each clock's falling edges. |
| Output buffer | outbuf | 8 | Taper of 2, 6, 16 and 40 fins into 50 fF. |
| Logic | rtl/kadra_ctrl.sv | | tdc_capture and loop_filter with a small register block. |

The whole analog macro, kadra_analog, holds 1,753 transistors.

## Analog macro ports

| Port | Direction | Width | Description |
|---|---|---|---|
| vdd, vss | supply | 1 | 0.7 V |
| ref | in | 1 | 400 MHz reference |
| clk_out | out | 1 | Output clock, loaded by 50 fF |
| band6 to band0 | in | 7 | Range (band6:band5) and capacitor bank |
| fine8 to fine0 | in | 9 | Fine code |
| divn4 to divn0 | in | 5 | Divider modulus, taken at each DIV_CLK rising edge for the next period |
| trim4 to trim0 | in | 5 | Line X trim, a larger code gives a shorter tau1 |
| dco_en, dll_en, bypass | in | 1 | Enables and the mux request (high selects ref) |
| q0 to q83 | out | 84 | Arbiter outputs, q<sub>m</sub> high when DIV lags REF by more than m steps |
| div_clk | out | 1 | Divided clock |
| mux_state | out | 1 | High while clk_out follows ref |

## Loop filter and registers

The TDC code is captured at REF falling and its ones count is registered at the next REF rising. The PI filter (K_P = 93/32, K_I = 89/1024, zero at 1.9 MHz) registers FINE at the following REF falling, so FINE moves 1.5 reference cycles after the sampled REF edge. A count above the lock target of 42 lowers FINE, which speeds the DCO up.

| Address | Register | Access | Fields |
|---|---|---|---|
| 0 | CTRL | RW | 0 enable (reset 1, 0 holds the filter), 5:1 N (14 to 18, others refused and flagged), 6 bypass request, 7 monitor enable |
| 1 | STATUS | RO | 0 locked, 1 lost lock, 2 reference lost, 3 frequency alarm, 4 calibration failed, 5 mux state, 6 N refused, 8 code 0, 9 code 84 |
| 2 | CODES | RO | 15:9 band, 8:0 fine |
| 3 | TRIMS | RO | 14:5 gain multiplier, 4:0 trim |
| 4 | LOOP | RW | 7:0 K_P (5 fractional bits), 15:8 K_I (10 fractional bits) |
| 6 | CLEAR | WO | clears the sticky flags |

The status bits other than the mux state and the code flags read 0 until the sequencer and the monitors are built.

## How the loop bench runs

The loop bench (benches/loop.tcl) runs the whole macro on transistors with the filter co-simulated in Icarus through d_cosim. Its outputs reach the macro through bridges with 10 ps edges behind 2 kOhm, and REF comes from a source with 20 ps edges behind the same resistance. It stands in for band search and the FLL by finding the band and fine code for 6.4 GHz on the DCO with its real loads, and a second worker meanwhile finds the DLL's lock point by a secant search. The macro alone, with the logic's reset codes on fixed sources, the ring node held low and the DLL control at its lock point, is then solved for its operating point, which ngspice's wrnodev writes as .ic lines for every node. The loop starts from that state. REF runs for two cycles with the logic held in reset, because the first conversion after the start reads no code, and the first REF edge that the filter acts on is placed 30 ps behind the nominal lag of the lock code (42 steps of 2.75 ps). Lock is the first cycle from which the phase error, taken from the REF and DIV waveforms at the TDC inputs, stays within 2 TDC steps (5.5 ps) of its settled value for the rest of a 30-cycle run, at least 16 cycles. The bench also prints code_lag_error_lsb, the largest difference between a captured code and its cycle's lag over 2.75 ps, on the cycles whose lag lies inside the TDC's window.

## Using it

On a fresh machine of the project's kind (the ASAP7 kit under `$PDK_ROOT`, ngspice 45, xschem, Icarus Verilog, Yosys and the sign-off command `signoff` installed):

| Command | What it does |
|---|---|
| `make` | Exports the netlists, checks the RTL and runs the main job, the whole transistor loop at tt (`signoff sim signoff/kadra.toml loop --corner tt`) |
| `make test` | Runs the project's own tests, then `signoff run signoff/kadra.toml` on every bench at every corner |

`.ci/run` calls `make test`. The project needs the sign-off command `signoff`, which judges every row of the specification from the benches' printed figures. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

Other targets: `make netlist`, `make rtl`, `make unit` (own tests only), `make plots` (regenerates the PNG plots in doc/), `make loop CORNER=ss`.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/cells/*.tcl | Leaf cell descriptions, one block a file, with the reason for each size |
| xschem/*.sch | Leaf schematics, generated from the descriptions by scripts/schgen.tcl |
| spice/ | Hand-written levels above the leaves: tdc, divider, kadra_analog |
| rtl/ | Synthesisable SystemVerilog of the logic |
| benches/ | Command benches run by `signoff`, and their measurement code in benches/lib |
| model/ | Behavioural blocks and the behavioural loop |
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
