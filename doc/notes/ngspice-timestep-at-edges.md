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
