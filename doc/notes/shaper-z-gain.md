# Shaper: z too small against x at ff_hot (four attempts, not kept)

## Failure

The shaper bench gave a largest DC error of z against (x - x^3)/(1 + x^2) of
0.040 at ff_hot against the row's 0.03 (shaper_z_err), and it rose with
temperature on the fast process (0.019 at 0 C, 0.040 at 70 C). The error is a
gain error: z/x near x = 0.16 was 0.84 of its ideal value at ff_hot and 0.97
at ss_cold.

## Cause

An operating point of the shaper bench at ff_hot, with an ammeter in each
branch and dv = 0 (schematic core), gave these currents:

| Branch | 0 C | 27 C | 70 C |
|---|---|---|---|
| Gain tail (nA) | 20.35 | 21.00 | 21.88 |
| Line units Ps (nA) | 20.50 | 21.15 | 22.05 |
| Line stack, top device (nA) | 20.27 | 20.89 | 21.76 |
| Each sink (nA) | 20.63 | 21.33 | 22.58 |
| Line node ns (V) | 0.185 | 0.166 | 0.134 |

The D5 and D6 sinks ran 1.4% over the gain tail at 0 C and 3.2% at 70 C, so
I5 + I6 exceeded the tail by twice that, and the loop's x lost the same
fraction. Three terms add up. The line's stack was a diode at 0.134 V, under
5 U_T at 70 C, and lost about 1% to its own drain's saturation. The sinks sat
at 0.81 V, and the stack's output conductance gave them about 1% more over the
0.67 V of difference. The 2400 um2 of gates on ns drew 0.29 nA of the line's
current (0.22 nA at 0 C, so most likely gate tunnelling, which barely moves
with temperature). An ideal source that held the
stack's drain 0.6 V above its gates brought the sinks to 0.6% over the tail.

## Attempts

In each attempt the line's drain (nd) was separate from its gates (ns). An NMOS
follower at Iu/2 (thick-oxide except in attempt 2) held nd one V_GS above ns
and supplied the gates' leakage, and 0.15 pF from nd to ns kept the line a
plain diode above the follower's bandwidth. The follower's shift grows at the slow corners, where D5 sits
lowest, so a large shift overcorrects there. Each attempt was run with
`signoff sim signoff/rutsine.toml shaper --schematic --samples 0` at the five
corners (schematic core). The table gives z_err_max, and in brackets the
ratio of z to its ideal value at x between 0.16 and 0.20 (x_b).

| Line | tt | ss_cold | ff_hot | ff_cold | ss_hot |
|---|---|---|---|---|---|
| Plain diode (before) | 0.017 (0.93) | 0.006 (0.97) | 0.041 (0.84) | 0.019 (0.92) | 0.013 (0.94) |
| 1. Thick-oxide follower w=0.3u l=1u | 0.007 (1.01) | 0.033 (1.10) | 0.015 (0.94) | 0.007 (0.97) | 0.017 (1.04) |
| 2. Thin-oxide follower w=0.3u l=2u | 0.013 (0.94) | 0.010 (1.01) | 0.038 (0.86) | 0.024 (0.90) | 0.005 (0.98) |
| 3. Thick-oxide follower w=1u l=0.45u | 0.003 (0.99) | 0.027 (1.08) | 0.020 (0.92) | 0.011 (0.95) | 0.014 (1.03) |
| 4. Thick-oxide follower w=4u l=0.45u | 0.002 (0.99) | 0.024 (1.07) | 0.022 (0.91) | 0.012 (0.95) | 0.012 (1.02) |

Attempt 1 met ff_hot and missed at ss_cold, attempt 2 gave too little shift
at the fast corners, and attempts 3 and 4 met the row at every corner.
Attempt 4 was drawn in the core (doc/notes/core-line-follower-layout.md), and
the shaper bench at the six corner crossings gave 0.002 to 0.024 with the
extracted core. The follower and its load
added 5 nA to the core. With it the powerdown bench gave 8.41 nA at ff_hot
(8.23 nA before) and the loop bench 45.9 degrees to 50.1 degrees of margin
(schematic core).

### Failure: the whole circuit's start-up

`signoff run signoff/rutsine.toml` with attempt 4 drawn in the core gave a
start-up of 521 us at tt after the supply ramp, against 312 us with the plain
line. iout came up at 250 us, fell to about 19 nA of peak by 500 us and
recovered slowly, and the startup bench at ff_hot and ff_cold did not settle
in its record. The likely cause, not traced in a waveform of ns, is that the follower charges
ns quickly while its load discharges the line's gates only at Iu/2, so with
about 2400 um2 of gate and 0.46 pF of wiring on ns an overshoot of ns takes
hundreds of microseconds to leave while the sinks run high. The extracted shaper bench at ff_hot also gave 0.042,
from one DC point (dv = 0) where the replica cell's currents jumped to 38 nA,
about 0.021 without it. The follower was taken out, and the row stays open
with attempt 4's 0.024 (schematic) as its best figure.

## Limits

A follower load that discharges ns faster than the start-up needs at least
several Iu, beyond the power left. The shift also moves the wrong way over
the process, so the spread of z/x
over the corners (0.91 to 1.07) is wider than the plain diode's (0.84 to
0.97). A level that tracks D5 itself, for example a cascode on every branch of
the sink line with one gate, would remove the term instead of centring it.
