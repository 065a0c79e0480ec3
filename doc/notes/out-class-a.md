# Class-A output stage

rutsine_out (spice/out.spice) takes 2 Iu off each of the shaper's outputs and mirrors the remainders into the electrodes with a gain of 7. At node A the shaper's oa = Iu(2 + z) meets a sink of 2 Iu + Iq, so the remainder Iq - Iu z is drawn from a PMOS diode through a thick-oxide cascode that holds A at 0.3 V to 0.44 V. Node B does the same with ob and gives Iq + Iu z. The push is seven cascoded units of A's diode. The pull is four units of B's two-unit diode into an NMOS diode, whose 2:7 copies pull from iout through a cascode, so

    iout = 7 (Iq - Iu z) - 2 (7/2) (Iq + Iu z) = -14 Iu z

The 2 Iu sinks and the Iq sinks are copies of the stage's own sink line, one of the shaper's matched source units into a stack of sixteen, so they follow the D5 and D6 sinks that set the DC of oa and ob. The cascode gates come from one branch of Iu/6 on nb: pcas sits two PMOS V_SG below vdd, and a copy of the same current sets ncas through two thick-oxide diodes. The push diode line carries 0.5 pF, so that the push lags as much as the pull with its NMOS stage, which cancels H2.

The push and pull diodes stay clamped (ga and gb at vdd, the NMOS diode at vss) until en, bias-ready and a settling timer all hold. The timer charges 1 pF from a source unit from enable, so it covers the lines' overshoot and settling even when bias-ready comes early. It runs out 58 us (ff_hot) to 165 us (ss_cold) after enable, and the clamps let go at the later of the timer and bias-ready. At power-down en clamps them at once.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | |
| nb, pb | input | sink-unit and source-unit lines from rutsine_bias |
| on | input | high while enabled, from rutsine_bias |
| rdy | input | bias-ready from rutsine_bias |
| oa, ob | input | Iu(2 + z) and Iu(2 - z) from the shaper |
| iout | output | the sine current into the electrodes |

The rdy pin is new. When you instantiate the stage, give it the bias block's rdy after on: `Xout vdd vss nb pb on rdy oa ob iout rutsine_out`.

## Currents at tt

From the out bench with a zero-volt source in each branch of a scratch copy (schematic).

| Branch | Current (nA) |
|---|---|
| push idle, 7 Iq | 37.6 |
| sink line, one source unit | 10.8 |
| pull diode, 2 Iq | 10.8 |
| remainder A, Iq | 5.4 |
| remainder B, Iq | 5.4 |
| cascode bias, Iu/6 and its copy | 3.3 |
| logic and timer after release | 0.0 |
| total | 73.2 |

The line's source unit gives 8% over Iu at tt, and Iq, the remainder at idle, is 5.4 nA. Until the clamps let go the timer takes one more Iu. In power-down the stage draws 0.06 nA at tt and 1.3 nA at ff_hot in the out bench, and 0.45 nA at ff_hot in a DC check with its inputs held at vss.

## Results

All figures are from benches/out.sp on the schematic, `signoff sim signoff/rutsine.toml out` at each corner. The gain is from 3 nA steps on oa and ob, and H2 and H3 are of iout for a 10 kHz sine of 3 nA on each input, over three periods. Node A is its idle voltage, and the pull diode voltage is its lowest over the sine. The excursions are the largest deviation of iout after enable and after power-down over the sine's peak, on a 0.2 us grid as in the sine bench.

| Figure | tt | ss_cold | ff_hot | ff_cold | ss_hot |
|---|---|---|---|---|---|
| gain | 6.973 | 6.973 | 6.807 | 6.969 | 6.959 |
| gain at 10 kHz | 6.490 | 6.459 | 6.252 | 6.521 | 6.351 |
| H2 (dBc) | -53.1 | -47.8 | -47.5 | -50.4 | -49.3 |
| H3 (dBc) | -38.5 | -36.5 | -38.4 | -37.4 | -38.8 |
| offset (nA) | -0.01 | -0.08 | -0.01 | 0.14 | -0.10 |
| supply (nA) | 73.2 | 64.5 | 73.9 | 69.3 | 73.5 |
| node A (mV) | 413 | 413 | 305 | 410 | 387 |
| pull diode, lowest (mV) | 197 | 249 | 123 | 163 | 213 |
| release after enable (us) | 83 | 165 | 58 | 64 | 98 |
| enable excursion | 0.89 | 0.81 | 0.67 | 0.91 | 0.87 |
| power-down excursion | 0.66 | 1.07 | 0.70 | 0.68 | 1.20 |
| power-down supply (nA) | 0.06 | 0.00 | 1.31 | 0.08 | 0.13 |

The pull diode stays above 4 U_T (118 mV at 70 C) at ff_hot. The gain at 10 kHz is 5% to 8% below the DC gain, from the 5 us lag that the 2% matching sets (see Limitations).

### Mismatch

16 fixed-seed samples at tt (same run):

| Figure | Least | Greatest | Sigma |
|---|---|---|---|
| gain | 6.797 | 7.083 | 0.082 (1.18% of the mean) |
| offset (nA) | -1.67 | 2.04 | 1.08 |
| supply (nA) | 65.6 | 80.7 | 3.9 |
| H2 (dBc) | -57.1 | -47.4 | 3.0 |
| H3 (dBc) | -40.7 | -36.3 | 1.1 |
| pull diode, lowest (mV) | 185 | 206 | 5.3 |
| gain at 10 kHz | 6.387 | 6.632 | 0.079 |
| enable excursion | 0.81 | 1.13 | |

No sample cuts either side off. The mirrors alone, from 48 samples of each in the kit's mismatch models at tt, match to 1.59% (push, 1:7 of 17.5 um2 units), 1.30% (B's 2:4) and 1.28% (NMOS 2:7 of 17.5 um2 fingers), so the pull path holds 1.82%.

### Subtraction offset

Each remainder's idle carries the offset of the subtraction. The stage's own part is about 0.33 nA (sigma, Pelgrom): 0.22 nA from the line diode and 0.20 nA from its source unit, both common to A and B, 0.12 nA from each 400 um2 sink and 0.06 nA from each 110 um2 Iq sink. With 0.24 nA to 0.36 nA from the core the remainder's offset is about 0.44 nA (sigma), so Iq = 5.4 nA is four times its 3-sigma offset of 1.3 nA, and the remainder's least current at z_pk is 1.1 nA at 3 sigma.

### Crossings

The out bench once outside CI, from a scratch configuration that takes the project's cells and benches with these corners. ss at 0 C and 1.08 V is the ss_cold corner above.

| Figure | ff 70 C 1.08 V | sf | fs | tt, bcs | tt, wcs |
|---|---|---|---|---|---|
| gain | 6.794 | 6.973 | 6.967 | 6.973 | 6.973 |
| gain at 10 kHz | 6.214 | 6.446 | 6.504 | 6.508 | 6.470 |
| H2 (dBc) | -47.7 | -53.2 | -52.5 | -50.5 | -50.3 |
| H3 (dBc) | -37.9 | -37.4 | -39.1 | -38.5 | -38.6 |
| supply (nA) | 71.3 | 69.2 | 75.4 | 73.2 | 73.2 |
| node A (mV) | 304 | 436 | 390 | 413 | 413 |
| pull diode, lowest (mV) | 120 | 214 | 177 | 197 | 197 |
| enable excursion | 0.62 | 0.83 | 0.96 | 0.87 | 0.89 |
| power-down excursion | 0.87 | 0.65 | 0.73 | 0.66 | 0.66 |

All meet the rows. At ff, 70 C and 1.08 V the pull diode keeps 1.4 mV over 4 U_T.

### Whole circuit

The sine bench with this stage, from a scratch copy of the top level that wires rdy to the stage, and a copy of benches/sine.sp with `.option itl1=400` (see the failures below). The core is extracted.

| Figure | tt | ss_cold | ff_hot | ff_cold | ss_hot |
|---|---|---|---|---|---|
| THD (dBc) | -35.5 | -32.7 | -36.3 | -35.4 | -35.0 |
| H2 (dBc) | -44.8 | -42.6 | -39.9 | -47.4 | -41.5 |
| H3 (dBc) | -36.4 | -34.1 | -39.6 | -35.9 | -36.4 |
| amplitude (nA) | 38.5 | 38.8 | 34.4 | 36.0 | 40.2 |
| wake-up (us) | 213 | 241 | 198 | 183 | 245 |
| power (uW) | 0.525 | 0.438 | 0.619 | 0.576 | 0.466 |
| on_excursion | 0.33 | 0.21 | 0.28 | 0.56 | 0.18 |
| off_excursion | 0.59 | 1.28 | 0.77 | 0.70 | 1.40 |

The first cut in the same tree and bench gave -37.4 dBc, 41.8 nA, 155 us, 0.539 uW, an on_excursion of 2.79 and an off_excursion of 1.12 at tt. The chip draws 8.2 nA in power-down at ff_hot (powerdown bench), against 7.9 nA with the first cut. The startup bench gives 308 us after a supply ramp and 202 us after a short power-down at tt, against 247 us and 145 us with the first cut.

## Failures and fixes

**Enable kick.** Without clamps, iout peaked at 2.8 to 8.6 times the final peak at tt in sine bench runs of the first cut. Released at bias-ready alone, the clamps let go 2 us to 13 us after enable, while the bias lines still overshot and the stage's line stood 0.11 V above its final level, and the pull pulled 318 nA at tt. The stage's line is now built at the shaper's gate area per nA, so that both lines settle alike, and the clamps wait for a timer from enable as well. A timer charged by a bare source unit ran out in 8 us, because the unit followed the overshoot of pb, so a 70 um thick-oxide PMOS in series caps its current.

**Leaking switches.** At ff_hot the stage went dead: node A sat at 67 mV and the cascode bias at 0.14 V. A thin-oxide NMOS of 0.3 um by 0.5 um leaks 2.2 nA when off at ff_hot (2 nA at 2 um length), which took the 1.7 nA of the bias branch. Every NMOS switch and logic NMOS is thick oxide, and leaks 2 pA.

**Gate leakage.** A thin-oxide PMOS with its gate at vss passes about 0.17 nA per um2 of gate current at ff_hot. The 60 um2 thin-oxide limiter of the timer held 10.8 nA for good, and the logic's PMOS took the stage's power-down supply to 2.7 nA. They are thick oxide now, and the same DC check gives 0.45 nA.

**Sink length.** An Iq sink made as a stack of four 25 um devices carried 11.4 nA where the ratio gave 6.3 nA, because the long thin-oxide NMOS's threshold falls with length. Every stack on the line now has its 6.25 um length.

**NMOS output conductance.** A 20 um thin-oxide NMOS mirror gave 28% more from 0.17 V to 0.9 V of V_DS. The pull's NMOS diode has a cascode diode on top, so its copies see its own V_DS. For the same reason the bench takes its DC from the shaper's source units through an ideal copy rather than an NMOS mirror.

**Pull diode headroom.** With W/L 1/100 (two 0.3 um by 60 um fingers) the diode fell to 114 mV at the sine's trough at ff_hot. Fingers of 0.25 um by 70 um (W/L 1/140) keep it at 123 mV. The NMOS stage then lagged more over process, and the pad on ga went from 0.4 pF to 0.5 pF, the value with the lowest H2 at the worst corner of 0.45 pF to 0.6 pF.

**Operating point.** In power-down the stage's bias stack stood between vdd and vss with five inner nodes on leakage alone, and the timer's source unit and limiter formed an island. At ss_cold the operating point then failed, and ngspice's transient start left the iref pin discharged, which delayed bias-ready by about 150 us. The stack is grounded and the island pulled up in power-down. Whether the whole circuit's operating point converges at ss_cold still turns on small changes anywhere (a one-device change in the stage, or no stage at all, flips it). With `.option itl1=400` the out bench and the whole circuit converge at all five corners with this stage, and the out bench carries that option.

**Timer edge.** At ff_cold the transient stopped with a timestep too small when the timer tripped. It runs since the limiter was lengthened from 40 um to 70 um and the logic nodes got wire loads of 2 fF to 5 fF. Which of the two cured it was not separated.

**Padding at node A.** A 0.4 pF to 0.6 pF capacitor at A in place of the one on ga, which would not have to slew at release, left H2 at -34 dBc to -37 dBc at every corner. It was not kept.

## Limitations

- H3 of the stage is -36 dBc to -39 dBc. Every mirror lags as C n U_T / I, so the lag grows at the swing's ends, and with 2% matching in each path the pull lags about 7 us, which the push must match. At fixed power the H3 falls only with the matching allowed or with Iq. It costs the whole circuit about 2 dB of THD against the first cut.
- After a supply ramp the first cut's output starts about 230 us into the startup bench. This stage lets go at about the same time, and the push then takes about 50 us to move ga while the pull holds iout at 1.4 times the peak for about 40 us. The start-up thus comes 60 us later than with the first cut (308 us at tt, over the specification's 300 us). Holding the pad at a replica voltage while clamped and releasing the NMOS stage 20 us later gave 260 us at tt, but an enable excursion of 2.1 at ff_hot and up to 0.6 nA more offset, which fits the gate leakage of its thin-oxide switch on ga, so it was not kept.
- At ff_hot the push copies keep 0.13 V, and the gain is 6.81 there against 6.97 elsewhere.
- In power-down iout leaks 0.7 nA into the electrodes at ff_hot through the thin-oxide NMOS copies.
- benches/currents.sp stops at its first time step with this stage (timestep too small on its supply sources); it runs with reltol=1e-3.
- The stage is schematic; its pad and timer capacitors are cap_cmim and its wire loads estimates.

## Release by steering (not merged)

A second cut released the stage by steering instead of clamping, so that nothing slews at release. It meets the stage's rows, but it stops the whole-circuit startup bench at three corners on the solver, so the stage above stays the clamped one. Its netlist is not in the tree. This section keeps its design, figures and failures.

### Design

From enable on, both remainders flow and every diode sits at its operating point. Until release (hold high) the push copy's cascode drains into vss and the pull copy's into vdd, each through a thick-oxide switch, and a thin-oxide switch (1 um by 0.5 um) in series with each cascode keeps iout open. At release the output switches close and the dumps open. The steering sits below the cascodes, so the push node and no do not move at release. In power-down ga and gb are pulled to vdd by en, nd and nc to vss by down, and the pull dump stays on.

While hold is high, a thick-oxide switch ties ga to a replica of A's diode, nine units fed with about nine times Iq from a two-finger stack on the line, in series with two thick-oxide switches on hold and en. It settles ga and its 0.5 pF pad in a few microseconds instead of about 50 us at Iq. Held, ga sits 0.3 mV (tt), 0.8 mV (ss_cold) and 3.4 mV (ff_hot) from its running value (out bench, a scratch copy that never releases). The stage draws 73.2 nA running, as before, and about 158 nA while held at tt.

### Figures

Out bench, schematic, `signoff sim signoff/rutsine.toml out --corner tt,ss_cold,ff_hot,ff_cold,ss_hot --samples 0`, with the bias block of this job's end (bias-ready sooner than before):

| Figure | tt | ss_cold | ff_hot | ff_cold | ss_hot |
|---|---|---|---|---|---|
| gain | 6.973 | 6.973 | 6.807 | 6.969 | 6.959 |
| H2 (dBc) | -53.2 | -47.7 | -47.6 | -50.4 | -49.3 |
| H3 (dBc) | -38.5 | -36.5 | -38.4 | -37.3 | -38.8 |
| supply (nA) | 73.2 | 64.5 | 73.7 | 69.2 | 73.5 |
| release after enable (us) | 82 | 96 | 55 | 63 | 83 |
| enable excursion | 1.69 | 0.33 | 1.96 | 0.91 | 0.85 |
| power-down excursion | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| power-down supply (nA) | 0.13 | 0.01 | 2.29 | 0.21 | 0.22 |

The enable excursion at tt is a grid point on the nanosecond edge of the output switches. At ff_hot the bench's DC source runs three times ahead of the stage's line when bias-ready comes 55 us after enable, and the replica holds ga at Iq, so the push starts weak for a few microseconds.

With `--samples 16` at tt the gain spreads by 1.47% (sigma over mean). The clamped stage gives 1.48% over 15 samples with the same bias block (one sample stopped on the solver at the timer's trip), so the rise from the 1.18% above comes from the bias block's new draws. With mismatch left only in the twelve steering, dump and replica devices (a split run of the out bench with mm_ok=0 on every other device), the gain spreads by 8e-7 and the offset by 0.3 pA (sigma), so they add nothing to the gain path.

Whole circuit, schematic, `signoff sim signoff/rutsine.toml powerdown --corner tt,ss_cold,ff_hot,ff_cold,ss_hot` and `signoff sim signoff/rutsine.toml startup sine --corner tt,ss_cold,ff_hot,ff_cold,ss_hot --samples 0`:

| Figure | tt | ss_cold | ff_hot | ff_cold | ss_hot |
|---|---|---|---|---|---|
| ioff (nA) | 0.95 | 0.17 | 9.22 | 1.34 | 1.27 |
| iout in power-down (nA) | 0.000 | 0.000 | 0.002 | 0.001 | 0.000 |
| startup (us) | stopped | stopped | 194.6 | stopped | 136.6 |
| on_excursion | 0.001 | 0.22 | 0.006 | stopped | 0.38 |
| off_excursion | 0.001 | 0.02 | 0.006 | stopped | 0.01 |
| wake (us) | 215.3 | 189.7 | 200.5 | stopped | 159.3 |
| power (uW) | 0.528 | 0.439 | 0.615 | stopped | 0.471 |

The sine bench also gives a THD of -34.3 dBc (tt), -20.9 dBc (ss_cold), -35.0 dBc (ff_hot) and -30.2 dBc (ss_hot). The clamped stage gives -20.9 dBc at ss_cold with the same blocks (scratch copy, which also stops on the solver at 932 us), so the ss_cold figure comes from the blocks ahead of the stage.

The currents bench (tt) gives 73.1 nA for the stage and runs through with the default reltol of 1e-4. In a scratch copy of the startup bench with a 0 V source on oa and ob, the first whole half period after release stays within 2% of its final peak at tt, ss_cold and ff_hot, as close as the core's own output is.

### Failures and fixes

**Steering above the cascodes.** The first steering cut shunted the copies' sources, push to vss and no to vdd. iout sits at 0.6 V on the electrode load, so the held cascodes conducted backwards and iout carried 14 nA at 20 us and 52 nA at 23 us while held (out bench, tt). The dumps and the series switches were moved below the cascodes.

**Floating pull drain.** With the pull dump open in power-down, sn floated. When nd was discharged, no and sn were coupled below vss, and the open output switch pulled 45 nA from iout for about a microsecond (out bench, tt). The pull dump stays on in power-down, which costs 1 nA at ff_hot, because the pull's long copies leak 1.3 nA at any V_DS over 0.1 V, drawn now from vdd instead of from iout.

**Steering alone.** Without the replica, ga still came down from vdd only once the lines were up, about 40 us before bias-ready, and the first half period after release was 7.5% above its final peak where the core's output was 2.7% above. The startup bench stayed at 308 us at tt (scratch copy, bias block of this job's start). The replica brought it to 256 us.

**Replica on a sixteen-finger stack.** Fed from a sixteen-finger stack of eight Iq sinks, 880 um2 on the line, the replica slowed the line and the shaper behind it, and the startup bench gave 413 us at tt (scratch copy, same bias block). A two-finger stack of 14 um2 feeds it instead.

**Replica stack in power-down.** With one switch on hold, the replica's thin-oxide stack stood across vdd in power-down and drew 0.9 nA at ff_hot (out bench). A second switch on en opens it.

**Replica released at the timer.** Opening the replica when the settling timer trips, rather than at release, cut the enable excursion at ff_hot in the out bench from 2.2 to 0.83. After a supply ramp the timer tripped before the lines were up, and the startup bench went back to 307.6 us at tt (scratch copy, bias block of this job's start). It was not kept.

**Dump edges.** Straight to vss and vdd, the dumps stepped the cascodes' drains by 0.6 V to 0.7 V at release, and the step on sn coupled into nc for a 70 nA dip over 0.1 us (out bench, ff_hot). Long diodes (0.3 um by 5 um) in the dumps held sp and sn near 0.6 V.

**Timer edge.** 2 of the 16 out bench samples stopped at the timer's trip (tt, 34.4 us, timestep too small). Wire loads of 1 fF to 2 fF on tc, tp, ramp, lc1 and lc2 cured both.

**Solver stops in the whole circuit.** The startup bench stopped with a timestep too small on the bench's iref node at tt (56.5 us), ss_cold (657 us) and ff_cold (8.6 us), where the clamped stage runs through at tt and ff_cold with the same blocks (scratch copies). At ff_cold the long NMOS diode in the push dump causes it: without it the ramp runs on, and without it and with push tied to vdd in power-down the first minute of tt and ff_cold runs too, but those variants were not verified to the end, and tying push to vdd would add about 0.5 nA to ioff at ff_hot. The sine bench at ff_cold stops on the solver with the clamped stage as well (967 us) and with this one (292 us). Shorter output switches (0.3 um by 0.13 um) to cut their channel charge stopped the out bench at tt at the timer's trip. This is open, and it is why the cut is not merged.
