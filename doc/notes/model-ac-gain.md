# Solutions near x = 0 in the transfer deck

The transfer deck first took the lags of the wells and the output stage from an AC analysis at x = 0. In the first runs of make model-sweep it gave a small-signal gain of oa - ob against vtri of 1.2e-13 A/V at 10 Hz at 1.26 V and 27 C (tt), with a resonance near 3 kHz, and an output pole of -738 kHz, where the DC sweep's slope is about 3e-7 A/V. The operating point printed by a separate op before that AC was the DC sweep's own (d5 and d6 at 0.579 V, oa and ob at 0.414 V).

## Attempts

Running the AC before the DC sweep gave 3.0e-7 A/V and -13.7 degrees at 10 kHz at 1.26 V, but at 1.14 V and 27 C the same order gave 5.4e-14 A/V and an output phase of -144 degrees at 10 kHz, and the bench stopped on a negative well pole. At tt and 1.2 V every order gave the same response (0.950 of the DC gain and -15.2 degrees at 10 kHz).

With the AC moved off x = 0, the point at 1.14 V then stopped on its charge current: the operating point for the oscillator, also taken at x = 0, gave -1.63 nA of charge current against 4.57 nA of discharge current.

The first full sweep also gave input offsets of +0.28 mV at 1.14 V, +0.61 mV at 1.32 V and -1.16 mV at 0 C, against -0.002 mV at tt, each read where the DC sweep's x crosses 0. They set the model's H2 at -46 dBc, -40 dBc and -34 dBc against -73 dBc.

## Cause

Not found. Each failure came from a solution at or near x = 0, where the core is symmetric. At |x| = 0.15 none was seen.

## Fix

The transfer deck now runs the AC at vtri - vmid of -10 mV and +10 mV (x of about -0.15 and +0.15), each from its own operating point, and takes each lag from the mean of both phases at 10 kHz. It prints the AC gain at 1 kHz of each side and the DC sweep's slope at the same points (gm_lo_ns, gm_hi_ns, gm_dc_lo_ns and gm_dc_hi_ns), and the model bench stops with an error when any pair differs by more than 10%, so that a broken small-signal run never sets the model's lags. The input offset is the mean of vtri - vmid at x = +0.44 and -0.44, as in the gain bench. The oscillator's operating points are taken at x of about 0.15, and the bench stops when the charge and discharge currents differ by more than 10%, because one device sets both. At 1.14 V this gave 255.9 nS and 255.5 nS from the AC against 255.8 nS and 255.5 nS from the sweep, a well pole of 36.2 kHz and an output pole of 24.7 kHz, and the sweep point ran (doc/notes/model-sweep.md).
