# Oscillator: minimum-length switches leaked at ff_hot

With the steering PMOS at w=0.3u l=0.13u, the oscillator driven by ideal up and dn gave a charge-to-discharge slope ratio of 0.86 at ff_hot against 0.99 at tt (schematic). A DC check gave 0.73 nA of off-state leakage for that switch at ff_hot, and the switch that is meant to be off steers it into the discharge mirror, so discharge ran fast and charge ran slow.

The steering PMOS are now w=0.3u l=1u (0.04 nA at ff_hot), and the NMOS that feeds the mirror's copy from vdd is a stack of two. The same drive then gave 0.97 at ff_hot and 0.99 at tt.
