# Shaper: D5 and D6 sinks against the tails

## Symptom

With the D5 and D6 sinks built from two nb sink units each, the small-signal slope of z(x) was 0.77 instead of 1 (shaper DC sweep with ideal input currents, schematic, tt).

## Cause

The loop is exact only if each sink equals the gain tail plus the S23 tail, I5 + I6 = 2 T. The tails are source units on pb, and the sinks are sink units on nb at about 0.5 V of V_DS. The kit's long NMOS gains about 9% between 0.2 V and 0.5 V of V_DS (a w = 0.5 um, l = 25 um unit, tt), and the pb and nb lines of the bias do not carry the same current either. Any difference between the sinks and the tails scales x inside the loop and adds a term in x to z.

## Fix

The sinks are mirrored from a local line driven by one source unit, so they follow the pb tails. Each sink is eight stacks of four sink-unit devices, and the local diode is four such stacks, which cuts the V_DS dependence about three times. The remaining error (about 2% from the NMOS and 1% from the local source unit's V_SD) leaves I5 + I6 about 6% above 2 T at tt and z about 12% low near its peak, with little effect on THD. A further step would hold the local diode's drain at the D5 level.
