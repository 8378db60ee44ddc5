# Co-simulated logic never saw its inputs

The loop filter was first wrapped for d_cosim with one 88-bit input vector and one 29-bit output vector. In ngspice the logic saw a single event at time 0, and FINE never moved.

Cause: the Icarus shim of d_cosim keeps each Verilog port's value in one 32-bit word, so a port wider than 32 bits never updates.

Fix: the wrapper (benches/cosim/kadra_cosim.v) splits the vectors into ports of at most 32 bits. The shim takes the ports in declaration order, most significant bit first, so the SPICE side still sees one input vector and one output vector. The behavioural wrapper in model/ follows the same rule.
