# False mux errors from a short check window

The clkmux bench first checked the output over 1.5 reference periods after each switch. That window sometimes held only one CLK_OUT edge, which gave a false mux_errors = 2 on a mux that had switched correctly. The window is now 2.5 reference periods with a dwell of 6 periods on each clock.
