# Model bench's DLL lock point off by 20 to 110 mV

The model bench found the DLL's lock point by whole-TDC conversions with the control forced, from the fast rail down. It stopped as soon as the speed error changed sign after three conversions and took the zero of the straight line between the two that bracketed it. Those two lay up to 150 mV apart, and the speed error bends over that span, so the search ended at 0.4315, 0.4179 and 0.5075 V at tt, ss and ff where the tdc bench finds 0.4015, 0.3980 and 0.3983 V. The TDC offset, the dropout deck's start and the slope that turns the dropout drift into a change of tau2 were all taken there.

Fix: the model bench now runs the forced secant search on the DLL's own deck from 0.40 and 0.41 V (lines::dll_lock, to 0.1 mV), which is the deck the tdc bench's lock distance is judged on. The settling walk adds four forced runs of the same deck from the fast rail down, and the dropout rate takes the slope of 9 tau2 from the evaluation nearest the lock point and the next one at least 5 mV from it.

The TDC's offset now comes from the thresholds composed from both line decks and every arbiter's offset at that point, as the least-squares line's value at code 0. X0 less Y0 left out the arbiters' own offsets, about 1.2 to 1.7 ps and all of one sign, so the model's code 42 sat about half a step from the TDC's.
