# Operating point failed at ff with the mux's latches free

The oscillator decks of the band search now start from their operating point, with the codes held and the DCO's enable rising after it, instead of from uic with one ring node set. At ff, band 31 and fine code 256, ngspice found no operating point (dynamic gmin, true gmin and source stepping all failed, then "trouble with node bypass"). The same deck without the mux converged, and band 18 had converged at the same corner.

With REF held low, the mux's two reference-side flops have their keepers closed, so nodes m1 and m2 are bistable at DC, and the solver found no way between the two states. The decks that hold a transistor mux (the band search, the divider's run at the DCO's lowest frequency and the clkmux bench) now hold m1 and m2 at vdd by .ic for the operating point. That is their state with the bypass request low, so nothing moves when the hold is released at the start of the transient. At band 23 the deck still failed until the stopped ring's first node was held as well, at vdd, where the low enable holds it. With both holds the failing decks converged by dynamic gmin stepping.

Once the operating point converged, the band 23 deck stopped 0.6 ns into the transient with "Timestep too small" on the bypass input, a net behind 2 kOhm that carried only gates. The uic start had not shown it. Every net of these decks now carries its {cwire}, as the nets inside the macro do, and the run went through.
