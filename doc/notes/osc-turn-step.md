# Oscillator: a step on vtri at each turn

With the mirror's copy simply switched off while charging, its cascode drain fell to about 0 V. At the upper turn the switch reconnected it, and the cascode's channel charge came out of vtri as a step of about 3 mV (schematic, a scratch run of the cmp testbench's circuit at tt), a tenth of the threshold.

The copy is now fed from vdd through an NMOS pair driven by up while charging, so its drain stays near vtri. The same run then showed a step of 0.2 mV, in the direction of the new ramp.
