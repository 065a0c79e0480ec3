# Model THD 6 dB to 9.5 dB below the transistors

The model's THD is that of the ideal law z = (x - x^3)/(1 + x^2) behind two linear lags. At tt it gives -42.8 dBc, against -35.5 dBc for the whole circuit on transistors (model bench at tt, core extracted, other blocks schematic).

## Cause

The transistors' third harmonic comes from the core at 10 kHz. The shaper bench gives -42.1 dBc for a quasi-static triangle and -35.8 dBc at 10 kHz (doc/shaper.md). An AC run of the core at x = 0 (transfer deck at tt) shows no single pole: (oa - ob) against vtri has 0.95 of its DC magnitude and -15.2 degrees at 10 kHz, a dip to 0.88 near 30 kHz and a peak of 1.03 at 63 kHz from the well loops' margin of about 52 degrees. The loop bench gives 52 kHz for one loop and 110 kHz for the other at x = -0.44, so the lag also moves with the signal.

## Attempts

Each was run once at tt with the first cut's thresholds (model at 10.1 kHz) and an output lag of 5.8 us, with the same block figures otherwise.

| Well lag in the model | THD (dBc) | H3 (dBc) | Peak (nA) |
|---|---|---|---|
| none, output lag none | -44.1 | -69.4 | 42.2 |
| one pole from the magnitude at 10 kHz (30.4 kHz) | -41.7 | -42.3 | 37.6 |
| one pole from the phase at 10 kHz (36.8 kHz) | -44.3 | -45.2 | 38.1 |
| tau / (1 - x^2), tau 4.3 us | -44.7 | -45.4 | 37.8 |
| tau / (1 - x^2), tau 8 us | -39.3 | -39.8 | 35.5 |

A model with one lagged current for each well, each with a bandwidth in proportion to its own current, stopped ngspice with a timestep too small at the initial time point, because x_w is then a ratio whose denominator starts at zero in the operating point's first iterations, and it was not pursued.

## Outcome

The model keeps one pole from the phase at 10 kHz (the mean of x = -0.15 and +0.15, doc/notes/model-ac-gain.md), which at x = 0 also held the wells' phase at 30 kHz within about 2 degrees at tt, and gives the peak current within 1.7% at the five corners. The THD difference is written down as a row of the project's own, model_thd_diff, which holds the model's THD at 0 dB to 12 dB below the transistors'. At the five corners it is 6.0 dB to 9.4 dB below (model bench, `signoff sim` at each corner). Closing it needs a model of the core's dynamics at 10 kHz beyond a lag on x, and none of the forms tried gave it.
