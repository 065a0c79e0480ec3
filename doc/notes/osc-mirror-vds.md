# Oscillator: the discharge mirror's copy ran high

A plain mirror of two w=1u l=100u NMOS at 5 nA, with the diode at its own V_GS of 0.19 V, delivered 8% more current at a copy voltage of 0.57 V (schematic, tt), rising to 13% at 0.9 V. The long NMOS of the kit has a large output conductance in weak inversion.

The mirror is now cascoded with stacked diodes (w=1u l=50u under w=1u l=10u), so that the copy's V_DS equals the diode's. The same check gave a ratio within 0.1% from 0.3 V to 0.6 V at tt and between 1.005 and 1.014 from 0.3 V to 0.9 V at ff_hot. A composite stack with a short cascode (l=2u) was worse, at 3% to 7%.
