# Reference loop margin: bench fixed, compensation not reached

## Loop as built

The reference loop runs from node d through the nb follower Mf to the nb line
and back through the reference device Mref. d carries only a few tens of fF of
its own. The pin's capacitance reaches d through the iref switch, which at
10 nA sits in triode with about 3 Mohm, so above some tens of kHz d sees the
switch's resistance rather than the pin's capacitance. The second pole is the
nb line's, (gm_f + gm_fb)/C_nb, near 27 kHz at tt. With 3 pF on the pin the
loop crosses at 193 kHz with 40 degrees, and with a bare pin at 218 kHz with
13 degrees. No compensation is fitted.

## Bench

The first bench ran AC on the whole circuit. The whole circuit has no
operating point that ngspice finds: gmin stepping and source stepping fail,
and the fallback transient operating point runs for only 10 us, which leaves
the nb line and the pin unsettled (nb at 0.27 V instead of 0.20 V at tt, d
collapsed to 0 V). Each of the two AC runs of a pair recomputes that point, so
the loop gain was formed from two different states, and at tt the measure
found no crossing in three of five runs. Holding the oscillator parked from
the bench, forcing rdy, forcing the start-up latch, `optran` with 2 ms
(which then stopped with a timestep too small), more gmin and source steps,
and KLU each left it failing. The rest of the circuit alone, with its lines
driven by sources, fails the same way.

The bench now runs two bias blocks alone, one with the bench pin and one with
a bare pin, with the other blocks' gate loads as capacitors: 3 pF on nb, 4 pF
on pb and 5 pF on vmid, rounded up from an AC run of the parked blocks with
their lines driven (2.5 pF, 3.7 pF and 4.5 pF at tt). With the first cut's
bias it gives 39.2 and 12.8 degrees, against 37.9 and 13.3 degrees from the
whole circuit held parked in the one run whose operating point converged. It
also prints the closed-loop impedance of nb at 10 kHz and 40 kHz, which is
what the gain cell and shaper see of the line.

Command: `signoff sim signoff/rutsine.toml bias_loop --out DIR -j 2`
(schematic).

## Attempts

Each candidate was added to the bias block and run in the bias_loop bench at
tt (schematic). Margins are given with 3 pF and with a bare pin, and |Z_nb|
is the closed-loop impedance of nb with 3 pF on the pin.

| Compensation | Crossover (kHz) | Margin (deg) | Z_nb 10 kHz (kohm) | Z_nb 40 kHz (kohm) |
|---|---|---|---|---|
| none | 193 / 218 | 40.1 / 13.2 | 83 | 144 |
| 0.25 pF on d | 38 / 39 | 40.5 / 34.9 | | |
| 0.5 pF on d | 26 / 27 | 49.5 / 45.6 | 522 | 1450 |
| 1 pF on d | 15 / 16 | 62.2 / 59.8 | | |
| 0.25 pF d to nb | 39 / 40 | 34.2 / 28.6 | | |
| 0.5 pF d to nb | 26 / 27 | 39.9 / 35.8 | | |
| 1 pF d to nb | 16 / 17 | 47.4 / 44.7 | | |
| 5 Mohm + 0.5 pF on d | 27 / 28 | 69.4 / 66.8 | 503 | 1030 |
| 13 Mohm + 0.5 pF on d | 34 / 38 | 90.8 / 89.6 | 462 | 721 |
| 10 Mohm + 1 pF on d | 22 / 24 | 104 / 104 | 707 | 752 |
| 3 Mohm + 0.1 pF, d to nb | 63 / 65 | 34.9 / 26.6 | 156 | 586 |
| 10 Mohm + 0.1 pF, d to nb | 63 / 66 | 47.1 / 39.9 | 157 | 552 |
| 10 Mohm + 0.25 pF, d to nb | 39 / 42 | 63.3 / 59.7 | 299 | 880 |

Every candidate that reaches 45 degrees with a bare pin moves the crossover
from about 200 kHz to 40 kHz or less and raises the impedance of nb four to
ten times across the band where the sine's harmonics lie. This is the same
mechanism that cost 7 dB of THD with a fixed capacitor on d, so none was
fitted. The series resistors were ideal in these runs; a poly resistor of
10 Mohm is several mm long, and a MOS in triode at d's level spreads by
orders of magnitude over the corners.

The loop cannot be both faster than the nb pole and well damped without
either more transconductance at nb or less capacitance on it. Doubling the
follower's current moves the nb pole by two and the margin with a bare pin
only to about 20 degrees by the loop's two-pole estimate, for 10 nA more.

## Status

bias_loop_pm is missed: 12.3 degrees to 29.4 degrees over the five corners
with a bare pin, 22 degrees to 87 degrees with 3 pF. It is left for a design
that adds transconductance at nb at low current, for example a class-AB
follower whose pull-down is driven from d, so that the nb pole rises with
the disturbance rather than with the quiescent current.
