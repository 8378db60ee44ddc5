# The logic's stock flow: setup missed on the filter's half cycle, then met with full-cycle stages

kadra_ctrl went through OpenROAD-flow-scripts' stock flow on asap7 (`make flow`, scripts/flow.tcl with flow/config.mk, flow/kadra_ctrl.sdc and flow/final_corners.tcl) twice with the same result. The first run, at f57200c with the flow files not yet committed, stopped in its final report step on a fault in the report hook, and after the fix only that step was repeated. The second run, the flow bench through `signoff sim signoff/kadra.toml flow -j 1` at b8d46bc, went from the RTL to the final reports in one go. The RTL is f57200c's in both runs.

Settings: the kit's LVT cells (the IP's devices are LVT), synthesis at the slow library (CORNER = WC), CORNERS = slow fast with the WC and BC NLDM libraries, HOLD_SLACK_MARGIN 20 ps, 40 % core utilisation, placement density 0.55, two threads. The SDC times REF at 2.5 ns with its half-cycle paths left as they are, DIV at 1.0 ns, and a 5 % derate (-late 1.05, -early 0.95) on every cell and wire. Every path between the two clocks is held to 1 ns of data path without clock latency, with no hold check. Only the first stages of the single-bit synchronisers (slip_sync, ack_sync), the watchdog's flag into the REF domain (it sets lost_set asynchronously) and the asynchronous inputs rst_n and mux_state are false paths. TDC_Q arrives 0.5 ns after REF rises and holds 250 ps past REF falling. The register port has a fifth of the cycle outside, and the control outputs settle before the next REF rising edge (DIVN 100 ps before the next DIV edge).

| | slow library (SS 0.63 V 100 °C) | fast library (FF 0.77 V 25 °C) |
|---|---|---|
| worst setup slack | −1.0847 ns | +0.0472 ns |
| worst hold slack | +0.0416 ns | +0.0198 ns |
| power, both clocks at 400 MHz | 4.25 mW | 6.49 mW |

- Routing: 0 DRC violations after five router iterations (1,977, 212, 125, 4, 0), 0 antenna violations.
- Cells: 11,595 standard cells other than fill and tap cells, 1,337.55 µm² (943 flip-flops, 5,968 multi-input gates, 2,550 inverters, 882 repair buffers, 969 tie cells, 283 clock-tree cells). With the 608 tap cells the design area is 1,355 µm²; the core is 2,992 µm² and the die 3,475 µm².
- Power is the flow's vectorless estimate with OpenSTA's default activities, so it overstates a locked loop, where few TDC bits move. architecture.md's budget line ("about 0.5 mW") needs activities from a simulation before the two can be compared.
- Time at two threads: 21.7 minutes wall and 38.8 CPU minutes (second run; the first took 20.2 and 36.6 up to its final report step). Detailed routing takes 12.4 minutes wall and 24 CPU minutes of that, global routing 3.1 and CTS with its timing repair 1.8. The architecture's CPU budget for the flow is 15 core-minutes.

The bench's rows: flow.violations 0 and flow.hold_slack_ns 0.0198 are met; flow.setup_slack_ns −1.0847 is not. The 28 failing endpoints are all in the filter's half-cycle path from REF rising to REF falling, as review M11 found. steps.target[0] and capture.count[0] go through the error, its products with kp_scaled and ki_scaled, the integrator sum and clamp, the output sum, rounding and clamp into filter.fine_register[0..8]. Data arrives 2.43 ns after REF rises against a required 1.35 ns. The integral alone (to filter.integrator[17]) arrives at 1.71 ns, a slack of −0.36 ns. The half cycle the other way, from capture.captured at REF falling through the ones count to capture.count and over_range at REF rising, meets by only 73 ps at the slow library. The filter's half-cycle stage was then replaced by full-cycle stages (doc/notes/filter-pipeline.md).

## Run on the pipelined filter

The flow bench ran again on the RTL with the count and error at one REF falling edge and the PI sum at the next (`signoff sim signoff/kadra.toml flow -j 2`, at the commit before the cold start's mid-scale trim, which touches only the sequencer's settle step). Every row was met.

| | slow library | fast library |
|---|---|---|
| worst setup slack | +0.3361 ns | +0.6685 ns |
| worst hold slack | +0.0401 ns | +0.0198 ns |
| power, both clocks at 400 MHz | 3.86 mW | 5.82 mW |

- Routing: 0 DRC and 0 antenna violations.
- Cells: 12,247 standard cells, 1,431.2 µm².
- The worst setup path is now the PI stage, from capture.error at one REF falling edge to filter.fine_register at the next, through both products, the sums and the clamps.
- Time at two threads: 22.7 minutes wall and 39.8 CPU minutes, with other benches running beside it.
