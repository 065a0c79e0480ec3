# Shaper: lag of the diode gates

## Symptom

With the loop built as planned, the shaper bench gave -38.7 dBc quasi-statically but -28.2 dBc for the 10 kHz triangle (schematic, tt).

## Cause

M1 and M4 are diodes at Iu, and each of their gates also drives a 225 um2 partner, so each gate node carries about 1.2 pF. The gate must move by -n/eta (about -0.2) times its own well to keep I1 at Iu, and at gm = Iu/(n U_T) it does so with a time constant of about 4 us. I3 - I2 then lags I5' - I6', and a differential lag of 1 us already costs -30 dBc for this chain.

## Fix

A cap_cmim of 0.22 pF runs from each diode gate to the opposite well (XCg12 to well B, XCg34 to well A). The wells move in opposite directions, so the capacitor moves the gate at once by the fraction that the diode would reach slowly. The value was swept in the shaper bench at tt (0.08 pF -32.9 dBc, 0.15 pF -39.0 dBc, 0.2 pF -39.8 dBc, 0.3 pF -32.4 dBc, before the loop compensation was added), and 0.22 pF is the optimum with the compensation in place. The fix depends on the ratio of the added capacitor to the device gate capacitance, so it must be checked again on the extracted core.
