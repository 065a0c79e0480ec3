# Comparator: ngspice flipped the latch on its own

In the first latch (NOR gates and second detector stages of w=0.3u l=0.13u, 1 fF to 2 fF on their nodes), ngspice moved the latch to its other state within one time step while both of its inputs were still at 0 V. A slow ramp into the same latch alone flipped it at 0.58 V, and a 1 ns time step did too, so the early flip is numerical. At other edges the run stopped with a timestep too small.

The latch and the PMOS of the second stages now use l=0.5u, the second-stage outputs carry 10 fF and the latch nodes 5 fF, and the floating stack nodes 1 fF. The cost is a few tens of fC per edge. The testbenches also put 3 pF on the iref pin, because the solver otherwise stopped on that node at some comparator edges. With 1 pF or 10 pF one corner or another still stopped, so the whole-circuit testbenches may need the same care.
