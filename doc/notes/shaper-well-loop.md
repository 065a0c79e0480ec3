# Shaper: phase margin of the well loops

## Symptom

Without compensation the well loops had 23.5 degrees of phase margin at I5 = 0.56 Iu and a unity-gain frequency of 109 kHz to 124 kHz (loop bench, schematic, tt).

## Cause

Each well carries about 2.3 pF: four 225 um2 devices at about 0.48 pF of well capacitance each, the junction estimate and the gate lead capacitor. A follower at 50 nA has gm of about 1.5 uS, so the well pole is near 100 kHz, below the crossover that the rutsine architecture (section Stability) asks for. The architecture's own figures (1.5 pF, 55 nA) put this pole at 180 kHz, while a crossover of 100 kHz at 0.56 Iu becomes 257 kHz at 1.44 Iu, so 45 degrees at every current was not reachable at that current either.

## Fix

A cap_cmim of 0.1 pF on each of D5 and D6 makes the drain node dominant. The worst margin is 53 degrees (ff_hot) and the lowest crossover 38 kHz (ss_hot), short of the architecture's 100 kHz, and the 10 kHz THD of the shaper bench falls from -39.8 dBc to -34.2 dBc at tt because the well lag now depends more on the current. Two other ways were simulated at tt. Devices of 10 um by 10 um (100 um2) with the same followers give 58.6 degrees, 84 kHz and -37.9 dBc, at 1.5 times the loop mismatch. Followers of about 140 nA each would keep 225 um2 and reach 100 kHz, at about 180 nA more supply current.
