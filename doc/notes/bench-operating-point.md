# Block benches found a wrong operating point

## Symptom

With the class-A output stage in place, the loop bench gave a crossover of 4.9 kHz and 42 degrees at tt, where it had given 52 kHz and 52 degrees. At the middle of the swing the loop gain at 1 kHz was 20 dB, against 30 dB to 37 dB at either end.

## Cause

These benches hold en high from the start and take the running state from an operating point. That point is not unique. The self-biased reference also has a state with almost no current (nb at 75 mV, vmid at 0.73 V, 15 nA from vdd at tt), and the shaper has one with D5 and D6 near the supply (1.14 V). A DC sweep reaches the right state by continuation, but every AC point of the loop bench starts a lone operating point, and the one at the middle of the swing found the wrong state. The output stage also stayed clamped, because bias-ready is a timed signal and is low in any operating point, and a clamped stage lifts oa and ob to about 1.06 V.

## Fix

The loop bench steers the operating point with .nodeset on nb, pb, the iref pin, the reference node d, D5 and D6, at the values of a 300 us transient from enable at tt (bias bench), and ties the stage's bias-ready input to on, the state it has while running. The core, gain and shaper benches start the same way and carry the same two measures, although their DC sweeps had found the running state. The loop bench at tt then gives 52.5 degrees and 51.6 kHz again, the same operating point as a DC sweep through the middle (D5 and D6 at 0.521 V, nb at 0.202 V). The start-up from enable, where bias-ready matters, is judged by the bias, startup and sine benches, which start in power-down.
