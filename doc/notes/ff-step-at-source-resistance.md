# Runs stopped at ff on nodes behind 2 kOhm

At ff with a maximum step of 3.1 ps (a fiftieth of a DCO period), ngspice stopped with "Timestep too small" at the input of a stand-in driven through the 2 kOhm source resistance, in both the divider and the mux benches. A 1 ps maximum step cleared it. The divider bench became about 2.5 times slower at tt, and the whole-loop bench takes a 1 ps maximum step at ss and ff for the same reason.
