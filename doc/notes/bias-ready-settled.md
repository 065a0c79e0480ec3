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

5. A band on d itself: d sits near its settled level only while the
   reference carries iref, above it while the pin's charge flows in and below
   it while nb is too high. An inverter with its thin-oxide NMOS on d flags d
   below the band, the thick-oxide device of attempt 3 flags d above it, and
   either holds the hold capacitor at vss; the park inverter is starved and
   its threshold set by a thick-oxide NMOS, and park is held high in
   power-down. The bias bench gave bias-ready 46 us (ff_hot) to 159 us
   (ss_cold) after enable, and the sine bench a wake-up of 155 us at tt,
   139 us at ff_hot, 134 us at ff_cold and 182 us at ss_hot (schematic with
   the extracted core). At ss_cold the operating point of that run left the
   floating iref pin at 0 V instead of the source's compliance, so the lines
   started only as the pin charged, and the wake-up was 429 us. The bench
   fixture now gives the pin the source's output resistance (100 Gohm to the
   bench supply), which defines it in power-down.

Attempt 5 is kept. Its band is a measure of the reference's settling, not a
delay, but its edges are device thresholds that move with the corners, so the
hold after it, and with it bias-ready, still spreads by three times over the
corners. A timing capacitor whose bottom
plate is vmid, so that the triangle follows vmid whenever the park is
released, would remove the catch-up, but it needs a vmid buffer that sinks and
sources the charging current, and it changes the oscillator's architecture.

Attempt 5's band detector is the one built. A hold with two thresholds and a pin pre-charge brought bias-ready within 100 us at ss_cold, but were taken out again (doc/notes/bias-startup-slow.md).
