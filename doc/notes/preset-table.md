# Preset table of the whole-loop benches

The loop, refloss and mux benches start the whole transistor loop in lock, from preset codes and voltages. Finding those presets took about 20 wall minutes of every run: a band search on the DCO with its real loads, the DLL's lock point from a forced search in a second worker, and a free run of the whole loop that places REF against DIV. They are the same at every run of a corner for the same circuit, so the benches now take them from a committed table, benches/presets.txt, and search only when the table has no entry that fits.

## Entry and key

Each entry holds what the searches find at one corner:

| Field | Content |
|---|---|
| key | sha256 of what the searches depend on (below) |
| run | the bench run that made the entry, with its run folder |
| band, fine | DCO codes, the fine code refined on the whole macro |
| trim | line X trim from the trim search at the corner |
| vctrl_v | DLL control at its forced lock point for that trim |
| tau1_ps | line X stage delay at that trim |
| fine_search | fine code of the band search, before the refinement |
| fit | fine codes and DCO periods (fs) of the band's two fit points, scaled to the macro |
| divider_delay_ps | DCO rising edge to DIV_CLK rising edge, for the event-driven divider |
| dco_ghz | the macro's DCO frequency at the preset codes, from the free run |
| div_edges_ns | DIV rising edges of the free run, with REF held low and the logic in reset |

The key hashes the content of every netlist file that the bench includes (the leaf cells behind the corner's netlist and the hand-written levels), with comment lines and blank lines left out, so the exporter's path comments and the clone's location do not count. It adds the corner header's lines (models, temperature, supply, rscale, cscale, cwire) and the search settings: target frequency, modulus, lock code, the maximum step of the block decks and that of the whole-loop transients, analysis options, source resistance, code edge, loads, free-run length and a version number that changes with the search code. A `--at cwire=...` run therefore misses, as it must.

On a match the bench prints `preset_cached = 1` and the run that made the entry. On a miss it prints `preset_cached = 0` and runs the searches, starting from the table's older entry for the corner where there is one. Either way it writes its entry to preset.txt in its run folder. A missing or garbled table, or an entry with a missing, repeated, unknown or out-of-range field, fails the reader. A miss only costs time.

Every main transient checks its own DIV edges against the entry's free-run edges up to the first FINE update and prints `preset_edge_error_ps`. More than 2 ps fails the run, so an entry that no longer fits the circuit (through something outside the key, such as the logic's reset levels) cannot pass unnoticed.

## Searches on a miss

- A worker runs the line X trim search of the tdc library, which sets 9 tau1 to 9 x 2.75 ps as the logic's TDC gain calibration does, and then the DLL's forced lock-point search at that trim. The presets had kept trim 16, which gave TDC steps of 2.37 ps at ss and 3.10 ps at ff in the whole loop.
- The band search runs meanwhile on the DCO with the divider, mux and output buffer as loads, and the divider delay is measured at its result.
- The DLL control is rounded to 10 uV, as the entry keeps it, before anything uses it, so that a run from the entry starts from exactly the operating point that the search solved.
- The whole macro's DCO then runs freely at those codes, at the main transients' step. Its frequency differs from the small deck's (about 800 ppm low at tt, fine 359), so the fine code is moved by the band's slope and the free run repeated until the code moves by at most one step. The fit of the event-driven DCO is scaled to the macro's period.

`PRESET_WORKERS=1` runs the worker's searches after the band search, on one core. Where the table holds an older entry for the corner, its band is tried first (two DCO runs instead of about twelve), the DLL search starts at its control voltage, and the free runs start at its fine-code correction.

## Main transients of refloss and mux

Both start from the macro's operating point at the presets, with REF first rising between 0.2 and 2.7 ns into the run, where the free run's DIV edges put it. One REF cycle runs with the logic in reset, because the first conversion after the start reads no code; the second conversion already reads the lag. Release then comes 0.5 ns before the first REF edge that the filter acts on, and the logic leaves reset in lock at the final gear.

| Bench | After the reset cycle | Length |
|---|---|---|
| refloss | 4 cycles in lock, one missing edge, then up to 4 periods for the flag and 1.5 periods of hold after it | 10.5 periods from the first REF edge |
| mux | CTRL write of the bypass request at cycle 1, REF on CLK_OUT from about cycle 6.5, write back to the DCO at cycle 8, DCO on CLK_OUT from about cycle 10.5, run to cycle 12 | 12 periods from the first REF edge |

The four cycles in lock before the loss cover the code that the logic restores (four updates before the loss), and the time after the missing edge covers a flag as late as the row allows with a full period of hold after it. The mux run's length is set by the logic's own latencies: the bypass request is passed on only once the DCO activity detector has seen DIV run since reset, at the fifth REF edge, and each switch takes two to three periods.

## Generating the table

`tclsh scripts/presets.tcl FOLDER...` collects the preset.txt entries under the given run folders, checks them with the table's reader, keeps the table's entries of corners that no run gave, and writes benches/presets.txt with a header that names the run behind each entry. It is run after a sign-off run (on build/signoff/kadra/spec) or after `signoff sim` runs, and the table is committed with it.

## Current table

| Corner | Band | Fine (search) | Trim | vctrl (V) | DCO (ppm from 6.4 GHz) | Made by |
|---|---|---|---|---|---|---|
| tt | 58 | 352 (359) | 16 | 0.40141 | +27.5 | loop at tt, a miss |
| ss | 110 | 244 (249) | 9 | 0.39786 | +44.1 | loop at ss, a miss |
| ff | 18 | 378 (376) | 18 | 0.39833 | -21.1 | loop at ff, a miss |

Every entry was made by the full search in a loop run at its corner, with the free run at the whole loop's 3 ps step. The fine codes moved from the 2 ps table's 351, 236 and 377 because the ring runs faster at 3 ps, by 635 ppm at ss.
