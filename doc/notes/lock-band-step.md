# A band step in lock lost the lock

In lock the sequencer steps BAND one code toward the middle when FINE comes within 10 % of an end, and moves the integrator by one bank step so that the frequency stays put. The first version took the bank step as 393 fine LSB, 511/1.3 from the band plan. On a parameter set whose bank step is about 170 LSB the loop lost lock 13 cycles after every such step: the frequency jumped by 1.2 %, and the phase left the TDC window before the filter could pull it back.

Cause: the bank step in fine LSB is set by the DCO's capacitor ratios at the corner and by the band, and a constant from the plan can be wrong by a factor of two.

Fix: the DCO gain trim measures it. With the filter frozen at code 12, BAND steps down for two cycles and up for two, and the ratio of that code swing to the fine step's swing gives the bank step in fine LSB, which the band step in lock uses. The constant remains only as the value before the first trim.
