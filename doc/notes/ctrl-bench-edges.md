# ngspice stopping in the ctrl bench's edges

With 2 ns edges on every source of the ctrl bench, ngspice stopped with a
timestep too small in the middle of an edge: at tt and ss_cold on the first
counting phase edge (145 us), at ff_cold on the bias-ready fall (851 us), with
the trouble named on the off line or, once the supply came through 10 ohm
and 10 pF, on vdd. The stop moved with trtol (1 and 7), reltol (1e-3),
rshunt, the integration method and the phase source's resistance, and the
trapezoidal rule, maxord=1 and 30 kohm ran ss_cold through where other
set-ups had stopped at tt. It was not an effect of the header's model, since
an sg13_lv_pmos header and a 10 kohm resistor stopped as well.

The bench now gives every source 0.5 ns edges, supplies the rail through
10 ohm and 10 pF, and loads off with 50 fF as the other blocks' gates do. It
runs at all five corners (routed netlist, rail schematic). The comparator's
output inverter (0.6 um by 0.5 um PMOS) is expected to give edges under 2 ns
into the logic's 8 fF, which the whole-circuit benches will show once the
logic is placed there. The flow's constraints keep 2 ns.

## Phase from an inverter

A variant of the ctrl bench that drives phase through a copy of the
comparator's output inverter (sg13_lv_pmos 0.6 um by 0.5 um, sg13_lv_nmos
0.3 um by 0.13 um), its input ramped in 100 ns, stopped with a timestep too
small at tt, ss_cold and ss_hot, each time 27 ns to 40 ns into a ramp, before
phase had moved by more than a few millivolts. With the header shorted the
tt run went through, but the fourth flop's slave latch flipped from 0 V to
1.2 V within one time step while its clock was still high, so ready rose half
a period early (3.25 periods). Larger inner wire loads (1 fF, 2 fF), a
10 ns maximum step, no tie cell, no isolation gates, a 10 kohm header and a
separate supply for the driver each still stopped.

With `.option maxord=1` (backward Euler) the variant ran at all five corners
and gave ready 3.75 periods after bias-ready at each, a running current of
5.95 nA at tt with the driver's own crossover current included, and a droop
of 56 mV to 121 mV. The ctrl bench keeps the configuration's options, with
which its resistive source runs at every corner, and the variant was not
kept. A whole-circuit bench that carries the logic should check ready
against the phase edges it counts, since a latch flipped by the solver looks
like a miscount.
