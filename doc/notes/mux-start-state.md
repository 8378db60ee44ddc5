# Clock mux selecting REF at the start of a whole-loop run

The whole-loop benches start from the macro's operating point, solved with REF low, the bypass request low and the ring held stopped. The REF side of the clock mux is built of static latches, and with REF low the master of each stage is closed, so the solution may leave them in either state. In a whole-loop run at tt from that operating point (made while the refloss and mux benches were being built, outside the benches), the latches came up selecting REF. mux_state started high, CLK_OUT followed REF for the first two REF cycles, and the mux then switched to the DCO with a clean 383 ps low phase between the two clocks.

We tried to set the latches and the DCO-side enables to the DCO selection with `.ic` lines when the operating point is solved. The operating point then failed at tt (NaN on every node and "Timestep too small" on a code input), so the lines were taken out again.

The start in lock now runs REF for two cycles with the logic in reset before the first cycle that the logic counts. The mux clears its REF side at the second REF falling edge, so the uncommanded switch ends inside those cycles. The mux bench measures from its first register write, which comes later, and every figure taken from CLK_OUT must start after the reset cycles as well.
