# Logic rail droop at phase edges

The first rail had a 150 fF MIM capacitor (10 um by 10 um) behind the header.
In the ctrl bench at tt the rail fell from 1.20 V to 0.93 V at the first
counting edge, because a phase edge takes about 0.1 pC from the rail (the
three clock buffers, four flops and the crossover current of the clock input),
and the header's 6 kohm to 13 kohm cannot supply it within the edge. ngspice
also stopped with a timestep too small in that edge. A 1 kohm resistor in
place of the header ran through the first 150 us, and a 10 kohm one stopped
in the same way.

The capacitor is now 1.35 pF (30 um by 30 um). The ctrl bench gives a droop
of 56 mV to 87 mV over the five corners (routed netlist, rail schematic,
`signoff sim signoff/rutsine.toml ctrl --samples 0`). A lower header
resistance would cost leakage in power-down, and decap cells leak whenever
the rail is up.
