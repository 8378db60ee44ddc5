# Trapezoidal ringing behind the source resistance at ff

At ff (0.735 V, -40 C) runs with a maximum step of 2 or 3.1 ps stopped with "Timestep too small" on a gate node driven through the 2 kOhm source resistance. We reproduced it on two decks: the divider's stand-in input, and the mux's bypass input in the DCO deck of the band search, which is a static input. The same decks ran at tt, and at ff with the temperature set to 25 C.

Before the stop the node, the inverter output behind it and the next stage alternated in sign from one time point to the next (about 0.4, 1 and 3 mV). That is trapezoidal ringing of a stiff mode. The node's time constant, 2 kOhm on a few tenths of a femtofarad, is about a thousandth of the step, trap leaves such a mode undamped, and the Miller charge of the fast cold stage behind the gate keeps exciting it until Newton fails.

On the divider deck these did not help: 0.15 fF or 1 fF on the stand-in's input, gmin = 1e-15, abstol = 1e-10, rshunt = 1e9, and gear, which stopped earlier in the run.

A damped trapezoid does. With `.option xmu=0.45` both decks ran at ff with a 2 ps step. xmu = 0.49 still stopped, and xmu = 0.3 ran but raised the DCO frequency by 0.5 %.

| DCO at fine 256 | Step, method | Frequency (GHz) | Against 1 ps trap |
|---|---|---|---|
| tt, band 58 | 1 ps, trap | 6.44773 | |
| tt, band 58 | 2 ps, trap | 6.44591 | -0.03 % |
| tt, band 58 | 2 ps, xmu = 0.45 | 6.45344 | +0.09 % |
| ff, band 40 | 1 ps, trap | 8.05304 | |
| ff, band 40 | 2 ps, trap | stopped at 0.53 ns on bypass | |
| ff, band 40 | 2 ps, xmu = 0.45 | 8.06165 | +0.11 % |

The loop bench now runs a 2 ps maximum step at every corner with xmu = 0.45 in every deck it builds, the band search's DCO runs included. The 0.1 % offset is common to the band search and the loop, so the preset fine code absorbs it. The clkmux bench still takes 1 ps.

The whole-loop transients and the presets' free run have since moved to 3 ps, while the band search and the other block decks keep 2 ps. The fine code is refined on the free run, so it absorbs the ring's offset at 3 ps as well (note "Whole-loop step and length").

The settling run at ss and ff, whose oscillator and divider were event-driven, kept 2 ps as well until the whole transistor loop replaced it. With 4 and 5 ps the TDC read 54 and 50 in the first two conversions at tt where 2 ps read 47 and 42 at the same lags, and 10 ps stopped at the first REF edge.

## Divider bench

The divider bench moved to 2 ps with xmu = 0.45 as well. Its counting runs at 6.4 GHz and its top-frequency tries gave the same figures (28.89 GHz at ff), but two things needed care. The ring at its slowest setting at ff still stops on a too-small time step at 2 ps, damped or not, so that run keeps 1 ps at ff. At ss the probe that measures the slowest ring's period saw only two DCO edges between 1 and 2.5 ns in the clean-clone sign-off run at 9206e25 (the damped start is a little later), and the bench stopped there. The probe now runs to 3.5 ns.
