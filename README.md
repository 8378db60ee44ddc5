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

RESULTS_TABLE

Only `SIGNOFF PASS` on the last line of `signoff run signoff/kadra.toml` is signed off. The current verdict is `SIGNOFF OPEN`: the rows and parts still open are listed in signoff/pending with their reasons, and CI prints that list.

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
