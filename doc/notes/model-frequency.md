# Model frequency 6% high from the comparator's x_pk

The first cut of the model took its thresholds from x at the comparator's edge, as the cmp bench reads x_pk, and its capacitance from the slope of vtri - vmid between -18 mV and +18 mV. At tt it ran at 10.16 kHz against 9.57 kHz for the whole circuit on transistors (+6.2%), with 37.6 nA against 38.5 nA (model bench at tt, core extracted, other blocks schematic).

## Cause

A record of vtri - vmid and x from the loop deck at tt shows two effects. The ramp runs on for about a microsecond after the comparator's edge, and x lags vtri by about 0.4 us, so x at the edge (0.4317) maps through the gain cell's DC tanh to 30.9 mV, while vtri - vmid turns at 31.4 mV. The slope also falls from 1.33 mV/us in the middle of the ramp to 1.19 mV/us in the last microsecond before the turn, because vmid rises with vtri near the top. Together they left 5 us of each 103 us period out of the model.

## Fix

The loop deck now measures the turning points of vtri - vmid and the mean slope of each ramp between them. The model's thresholds are those turning points in the gain cell's DC terms (0.4385 and 0.4388 at tt) and its capacitance is the charge current over the mean slope (3.80 pF at tt). The model then gives 9.609 kHz at tt (+0.44% against the transistors) and 38.23 nA (-0.82%), and +0.41% to +0.51% in frequency at the five corners (model bench with the 20 ns step of doc/notes/model-time-step.md). The loop deck's own loop of schematic blocks runs at 9.668 kHz, 1.1% above the whole circuit with the extracted core, and the model 0.6% below the loop deck.
