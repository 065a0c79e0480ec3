# Output input diodes out of headroom at ff_hot

The first cut of the output stage used thin-oxide NMOS diodes (sg13_lv_nmos) at
its inputs oa and ob. The kit's long thin-oxide NMOS has a low threshold, and a
DC run of single diodes at 2 nA (the least input current, Iq - Iu z_pk) gave
0.077 V at ff_hot for W/L = 1/100 and 0.03 V for W/L = 0.6. The 2 Iu sinks on the
same node then sit below 4 U_T of V_DS, so their current depends on the signal
and the subtraction of 2 Iu turns into distortion.

The inputs, the pull mirror and the fold are sg13_hv_nmos. At 2 nA a
1 um by 1 um device sits at 0.34 V (ff_hot) to 0.53 V (ss_cold) and leaks
under 1 pA at V_GS = 0. The out bench gave a gain of 6.6 to 6.9 with the inputs
at 0.33 V to 0.52 V at tt, ss_cold and ff_hot (schematic).
