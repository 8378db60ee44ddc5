# Macro operating point failing at some fine codes

The whole-loop benches start from the operating point of the analog macro, solved with the logic's reset codes on fixed sources and REF low. At tt, band 58, trim 16 and the DLL control at 0.40198 V, the solve converged at fine code 359 but failed at 351: gmin stepping, source stepping and the transient operating point all failed, and every node came out as NaN. A ring start at the supply instead of 0 V and longer gmin and source stepping (100 steps each) failed the same way.

The cause is the glitch-free mux. Its reference-side latches are bistable while REF is low, so the solve has two answers to choose between and can stall between them. The oscillator deck of the DCO bench already holds them high with `.ic` for the same reason, after failures at some bands at ff.

The macro's operating point now holds `Xana.Xmux.m1` and `Xana.Xmux.m2` high as well. With them held, the same deck converged at fine 351. The preset table's version was raised with this change, so every entry was generated from the new start.
