# Bias-ready from settled lines: four attempts, not reached

The bias-ready detector of the first cut is a capacitor that one source unit
charges against half a sink unit. With the bench fixture's 3 pF on the iref
pin, the pin's charge at enable (the pin floats up to the source's compliance
while en is low) drives nb and pb far past their final currents, the charging
current of the detector grows with them, and the park is released 1 us to 3 us
after enable while vmid is still rising. The parked vtri then has to catch up
with vmid at the ramp rate. The sine bench (schematic, every bench with 3 pF on
the pin) gave a wake-up of 247 us at tt, 186 us at ss_cold, 241 us at ss_hot,
338 us at ff_cold and 405 us at ff_hot, against the specification's 300 us.

The reference itself settles with the pin's own time constant,
C n U_T / iref, about 10 us to 20 us with 3 pF, because the pin's charge can
only leave through the reference diode. Every current on the chip derives from
the same reference, so a comparison of two of them (a pb unit against an nb
unit, or the nb follower's current against the line diode's) cannot tell an
overshoot from a settled line unless the two lines move differently.

Each attempt below was run in the bias bench and the sine bench at the named
corners (schematic), and each was taken out again.

1. A 1 pF compensation capacitor on the reference node d, for 45 degrees of
   margin with no pin capacitance, and a slope detector (a capacitor from d
   into a node pulled up by Iu/20). The margin was 64 degrees at tt with 0 pF
   and 67 degrees with 3 pF (bias_loop bench), but the sine bench's THD fell
   from -39.2 dBc to -31.5 dBc at tt, with nb carrying components at 18 kHz to
   78 kHz, and with 0.5 pF the amplitude never settled. The slope detector
   cannot work: its node must recharge the sense capacitor itself, so its time
   constant is the reference's slow time constant divided by the error it is
   meant to see, ten times too slow for a 10% error.
2. A window on a quarter copy of the nb follower's current against half a sink
   unit. The sink units overshoot with nb, so the window stayed closed through
   the whole transient and bias-ready came at 2 us (tt).
3. A thick-oxide device on d that holds the hold capacitor at vss while the
   pin's charge keeps d high, a hold charged by a source unit against two
   thirds of a sink unit, and a starved park inverter with a keeper.
   bias-ready came at 26 us (ff_hot) to 159 us (ss_cold), because the
   thick-oxide threshold and d's settled level move apart over the corners; at
   ff_hot d collapsed below the threshold while nb was still 100 times too
   high, and the keeper latched the early release. The sine bench gave a
   wake-up of 377 us at ff_hot and 302 us at ff_cold.
4. Two windows on the nb follower's current against the line diode's
   (they differ by the current that charges the nb line), which flag a line
   that moves faster than about 1.7 mV/us, resetting the hold. bias-ready came
   at 88 us to 167 us at four corners and never within 200 us at ff_hot, and
   the window's inverter drew 10 nA of static current.

The first cut's detector is kept, and the case stays open in signoff/pending
with the wake-up and start-up rows it costs. A timing capacitor whose bottom
plate is vmid, so that the triangle follows vmid whenever the park is
released, would remove the catch-up, but it needs a vmid buffer that sinks and
sources the charging current, and it changes the oscillator's architecture.
