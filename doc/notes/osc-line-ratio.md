# Oscillator: separate charge and discharge sources did not match

The first oscillator charged from a PMOS stack on pb and discharged through an NMOS stack on nb. Measured against a fixed 0.57 V with the real bias (schematic), two-unit stacks gave a charge-to-discharge ratio of 1.06 at tt, 0.99 at ss_cold and 1.11 at ff_hot. Single units gave 1.00, 0.93 and 1.05, so the pb and nb lines themselves do not track to 2% over the corners.

One PMOS source A now sets both slopes. It charges vtri directly, and while discharging it feeds the diode of an NMOS mirror that pulls the same current out of vtri. A keeper B holds the mirror's gate while A charges, so its mismatch to A does not enter either slope.
