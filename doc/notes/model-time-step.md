# Model frequency moved with ngspice's time step

Two runs of the model deck at tt with the same parameters gave 9.634 kHz and 9.654 kHz, and THD of -42.95 dBc and -43.28 dBc (model bench at tt, in two runs whose parameters agreed to five digits). The transient ran with ngspice's default largest step, which is the 0.2 us print step here.

## Cause

The comparator state switches in a few tens of nanoseconds as it leaves its fold, and the time step decides where inside a step the fold is passed. The turning points, and with them the period, moved by up to 0.5%.

## Fix

The model deck limits the step to 20 ns. The same parameters at tt then gave 9.6088 kHz with 50 ns, 9.6087 kHz with 20 ns and 9.6082 kHz with 10 ns, and 38.44 nA and -42.71 dBc at each, so 20 ns holds the figures within 0.01%. The model run takes about a second.
