# The model missed the transistor loop's start frequency

The loop bench checks the phase-domain model against the whole transistor loop. Both start with the same phase error, and we compare their responses over 30 reference cycles, each less its own settled lag (model_agreement, at most 20 % of the initial error). In the sign-off run the figure was 21.00 % at tt, 2.88 % at ss and 10.92 % at ff.

## Cause

The transistor loop started from its preset codes about 770 ppm below 6.4 GHz. In the one cycle before the first FINE update lands, DIV fell a further 1.91 ps behind REF (144.28 ps, then 146.19 ps). The model's start codes are pinned to exactly 16 times the reference, so it had no such drift. The transistor loop's integrator then spent its first cycles taking up the frequency error, and its response stayed about 4.6 ps above the model's from cycle 5 to cycle 7, which is 21 % of its 21.8 ps initial error.

## Attempts

We replayed the comparison outside the bench on the tt run's waveforms. The run's lags and codes, its TDC step fit (2.647 ps, code 0 at 8.16 ps), its divider delay and the bench's two-pass start were kept. Each row below changes one thing in the model.

| Model | model_error_pct |
|---|---|
| As in the sign-off run | 21.00 |
| Step of the model bench (2.7545 ps), start on frequency | 17.12 |
| Start 383 ppm slow, half the run's offset | 12.15 |
| Start 565 ppm slow, the free run's first DIV period | 6.77 |
| Start 731 ppm slow, the free run's second DIV period | 7.07 |
| Start 767 ppm slow, from the run's first-cycle drift | 5.72 |
| Start 767 ppm slow and the 2.7545 ps step | 5.26 |
| Start 843 ppm slow, 1.1 times the run's offset | 3.91 |

The start frequency sets the difference. The TDC step moves the figure by 4 points at most. The free run before the loop, which places REF, still drifted from -565 to -731 ppm between its two DIV periods, and either value brings the figure to about 7 %.

## Fix

The phase-step run takes a frequency offset. Its start codes then run that many ppm off 16 times the reference, and the loop bench passes the offset of its own start, taken from the macro's measured DCO frequency at the preset codes. When the preset codes put the loop at 6.4 GHz, the offset is small and the model follows whatever remains.
