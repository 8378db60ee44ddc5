# DCO runs aborted with large time steps

With a maximum step of about a thirtieth of a ring period (6.5 ps), trap rang on the output buffer's fast edges and every run aborted with "trouble with node en". Gear and a changed xmu did not help. A 2.5 ps step ran and agreed with 1 ps within 1e-4 in frequency, so every bench that runs the DCO caps the step at 2 ps.

At ff and -40 C the dco bench also stopped with "Timestep too small" about 110 ps into the run. The cause was bench nets with nothing on them but drains (the load inverters' outputs). Every bench net now carries its {cwire}, as the nets inside the cells do.
