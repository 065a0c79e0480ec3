# ngspice stopping at comparator edges

Half of the 16 mismatch samples of the sine bench at tt stopped with
"Timestep too small" at a comparator edge, each time naming a quiet node (the
bench reference's setting node or the off line). The time of the stop moved
with rshunt, abstol, reltol, the maximum step and the integration order, and
each of those runs still stopped. The nominal run passed.

The configuration's ngspice options now add trtol=1, which made the failing
sample run through at about twice the CPU time, and the bench reference source
carries 1 pF on its setting node and 1 pF on the iref pin, as the pin's wire
would. With both, the whole configuration ran with no stop at any corner or
sample.
