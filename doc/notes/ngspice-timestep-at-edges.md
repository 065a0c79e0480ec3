# ngspice stopping at comparator edges

Half of the 16 mismatch samples of the sine bench at tt stopped with
"Timestep too small" at a comparator edge, each time naming a quiet node (the
bench reference's setting node or the off line). The time of the stop moved
with rshunt, abstol, reltol, the maximum step and the integration order, and
each of those runs still stopped. The nominal run passed.

The configuration's ngspice options now add trtol=1, which made the failing
sample run through at about twice the CPU time. The bench reference source
also carries 1 pF across its setting diode, after the startup bench at ss_cold
and the gain bench at ss_hot still stopped with trtol=1 alone; with it both ran
through.

## Bench source's setting filter and the operating point

The setting filter was raised from 1 pF to 100 pF after the startup and sine benches stopped on the setting node at ff_cold, and the source was moved behind 1 kohm of wiring at the same time. With 100 pF the clean-clone CI run gave no tone at all at ss_cold: the whole circuit's operating point did not converge in ngspice's default 100 Newton steps, the transient fallback started the setting node 11 mV below the supply, and 10 nA needs milliseconds to bring 100 pF down to the diode's level, so the bench source stayed off. The startup bench, whose supply ramps from 0 V, had the same delay whatever the operating point. The fixture now gives the operating point 500 steps, with which it converges at ss_cold. A filter of 1 pF again let the sine bench run at ss_cold and ff_cold and the startup bench at ss_cold (`signoff sim signoff/rutsine.toml sine --corner ss_cold,ff_cold --samples 0`), but the cmp bench at ss_cold then stopped in its first nanoseconds on the probe between the gain cell and the shaper, and ran with 100 pF. So the filter stays at 100 pF, and only the startup bench asks for 1 pF, where the source must come up with the supply. A variant whose mirror gate followed the setting through an ideal buffer and a 1 us filter also ran, but the sine bench at ss_cold did not finish in 10 minutes with it.

## Supply branches and the enable lines

The osc bench at tt stopped at 31.7 us with the trouble on the enable line `on`, and the currents bench stopped in its first nanoseconds on a block supply's branch. 5 fF of wire load on `on` and `off` in the bias block let the osc bench run at tt, ff_hot, ss_hot and ff_cold; at ss_cold it then stopped on the oscillator's supply branch. Each block supply of the osc and currents benches now reaches its block through a resistor with 10 pF of decoupling (10 ohm in the osc bench, 1 kohm in the currents bench, where 10 ohm had not finished in 16 minutes), and both ran through.
