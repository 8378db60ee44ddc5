# Co-simulated logic lost its ports in some folders

The loop filter's co-simulation passed in one checkout and failed in a fresh clone: ngspice warned "mismatched XSPICE/co-simulator input counts: 88/0" and FINE never moved. It failed in every folder whose path held a capital letter.

Cause: ngspice lowercases the d_cosim model line, including the path in sim_args, so Icarus was asked for a file that does not exist and ran with no ports.

Fix: the model line names the compiled logic relative to the run folder, where ngspice starts and where the logic is compiled, and the name must be lower case.
