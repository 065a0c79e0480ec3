# Start-up and bias-ready at the slow corners

The pin pre-charge and two-threshold hold below were built and taken out again. With them the bias and startup benches met bias_ready and startup at every corner, but the benches that take the running state from an operating point with en high (gain, shaper, core, loop) lost it: the pre-charge latch is bistable, the operating point fell back on ngspice's transient start at every DC point, and the shaper bench at tt drew 14 nA from vdd instead of about 250 nA. The bias block in the tree is the one before this attempt, so startup at ss_cold and bias_ready at ss_cold and ss_hot stay open. A .nodeset on the latch was tried in those benches and did not restore the operating point in the time the runs allowed.

## Design

The bias block now charges the iref pin itself after a supply ramp, and ends
the bias-ready hold at whichever of two thresholds the hold capacitor reaches
first.

The pre-charge is a latch (k, g) that is set in power-down through Mkr and by
Ck when the supply ramps with en already high. While it is set, a thick-oxide
PMOS (Mst, 0.3 um by 5 um, 150 nA to 580 nA over the corners) charges the pin
through Mst2, which is open in power-down. Once the pin reaches the
reference's operating level the follower lifts nb, the sink unit Mkd
overcomes the keeper Mkp (23 nA to 92 nA, always below Mst), and the latch
clears. It then stays clear with no static current until the next power-down.

The band on d and the hold capacitor r (26 um by 26 um) are those of the first
cut. The hold ends through two stages on r. Stage a is the starved stage with
a thick-oxide NMOS of the first cut, whose threshold is high at ss_cold and low
at ff_hot. Stage b is a thick-oxide PMOS against a sink unit, whose threshold
is vdd less the PMOS's V_SG, low at ss and high at ff. rdy is the NAND of a
and b, and park its inverse, so the hold ends at the lower threshold.

## Results

bias bench (schematic), lines at bias-ready against their values at 249 us.
The pb error is the current of a source unit on the pb line.

| Corner | bias-ready (us) | pb error at rdy (%) | vmid error at rdy (mV) |
|---|---|---|---|
| tt | 75.9 | 0.08 | -0.15 |
| ss_cold | 89.8 | 0.80 | -0.90 |
| ff_hot | 43.6 | 1.66 | -2.57 |
| ff_cold | 57.7 | 0.10 | -0.20 |
| ss_hot | 76.0 | 0.41 | -0.80 |

The first cut gave 76.9 us, 158.9 us, 45.8 us, 59.2 us and 90.8 us in the
same order.

startup bench (schematic, extracted core, other blocks as in the working
tree):

| Corner | ramp (us) | toggle (us) |
|---|---|---|
| tt | 213.2 | 209.9 |
| ss_cold | 190.8 | 192.3 |
| ff_hot | 194.6 | 194.3 |
| ff_cold | 184.4 | 183.1 |
| ss_hot | 193.6 | 199.7 |

Both tables come from
`signoff sim signoff/rutsine.toml bias bias_loop osc startup powerdown --out DIR -j 2 --samples 0`.
The first cut gave 416.6 us for the ramp at ss_cold in the same tree. In a
ramp deck that saves the bias nodes (ss_cold), the latch cleared 23.4 us after
the start of the ramp and bias-ready came at 104 us, against 340 us before,
so about 80 us of the remaining start-up belongs to the bias and the rest to
the oscillator and the output after release. The powerdown bench gave
8.23 nA at ff_hot, as before.

## Why the ramp was slow

After a supply ramp the pin starts at 0 V, and the bench source then charges
3 pF at its own 10 nA. The reference device takes no current until the pin
reaches d's operating level (0.475 V at ss_cold), which took about 150 us, and
the hold then added about 150 us more at ss_cold. The pre-charge removes the
first part. The second is the hold, below.

## Why the hold spread over the corners

The hold capacitor is charged by a source unit that overshoots with the lines,
so it charges fastest while the lines are furthest from settled, and the first
cut's threshold (a thick-oxide NMOS) is highest at ss_cold. The bias bench gave
158.9 us at ss_cold and 45.8 us at ff_hot, while the lines were within 0.02%
and 1.3% at rdy. The lines in fact settle slowest at the ss corners (pb within
2% at about 70 us after enable), so any single threshold spread the hold the
wrong way.

## Attempts

Each was run in the bias bench at the five corners (schematic), unless stated.

1. A thick-oxide PMOS cascode as the iref switch (0.3 um by 5 um), to halve the
   pin's time constant. The pin then sat at 0.87 V at ss_cold, the device ran
   in moderate inversion and the pin's current settled with about 19 us of
   time constant instead of 15 us. Taken out.
2. Complementary followers on nb (PMOS from d) and pb (NMOS from e), to pull
   the overshot lines back. They conduct only while d has collapsed and were
   too weak at ss_cold to move the settling (iref 12.5 nA at 30 us after
   enable with and without). Taken out.
3. Stage b alone (PMOS threshold), hold 26 um: 85.7 us (tt), 89.2 us
   (ss_cold), 139.1 us (ff_hot), 91.9 us (ff_cold), 75.3 us (ss_hot). With a
   21 um hold ff_hot came to 74.6 us but ss_cold fell to 57.4 us with pb 7.5%
   off, and ss_hot to 43.1 us with pb 8.1% off.
4. A thick-oxide CMOS inverter as the threshold (near vdd/2), hold 20 um:
   25.5 us at ff_hot with pb 13% off and 41.3 us at ss_hot with pb 9.9% off,
   because the overshoot charges the hold fastest at the hot corners.
5. Two holds in sequence (stage a on a 15 um hold, then stage b on a 20 um
   hold charged by a source unit): 25 us to 40 us, pb up to 34% off, because
   the second hold also charges during the overshoot.
6. Stages a and b merged on one node, with a half sink unit against a starved
   pull-up. At enable the overshooting nb made the sink win before the
   source line came up, and rdy rose 0.1 us after enable at tt, ss_cold and
   ss_hot. Fixed by keeping the two stages apart and combining them in a
   NAND, which is the design above.

## Limits

The hold is still a delay whose length is set by device thresholds, not a
measure of the residual error, and it covers the bench's 3 pF. A larger pin
capacitance lengthens the settling in proportion and is not covered.
