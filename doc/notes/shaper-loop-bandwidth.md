# Shaper: well loops short of 100 kHz

The well loops' unity-gain frequency is the lowest over the input swing, at
I5 = Iu(1 - x_pk), and the 10 kHz THD of the core is 3 dB to 7 dB worse than its
quasi-static THD because the loops lag there. Three ways were run toward the
100 kHz that would make the lag negligible.

1. Follower current. In the first cut, followers of about 140 nA each in place
   of 50 nA reached 100 kHz at tt (loop bench, schematic), for about 180 nA
   more supply current. The power row is 0.6 uW, or 500 nA at 1.2 V, and the
   whole circuit draws about 446 nA at tt, so this does not fit.
2. Smaller translinear devices. In the first cut, devices of 10 um by 10 um
   gave 58.6 degrees and 84 kHz at tt (schematic), at 1.5 times the loop's
   mismatch term, which the mismatch budget cannot take.
3. A smaller dominant-pole capacitor on D5 and D6. With the drawn core the
   drain nodes carry about 35 fF of wiring each. 0.1 pF gave 60 degrees and
   39 kHz at tt (loop bench, extracted core); 0.05 pF gives 51.8 degrees to
   53.4 degrees and 45 kHz to 52 kHz at tt, ff_hot and ss_hot, and the core's
   own 10 kHz THD improved from -32.1 dBc to -34.1 dBc at ff_hot (signoff run
   of signoff/core.toml, extracted). A smaller capacitor would take the margin
   under the specification's 45 degrees at some corner.

The 0.05 pF capacitor is kept, and loop_ugf stays pending with 45 kHz as its
best figure.
