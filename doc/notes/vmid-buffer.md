# vmid buffer: three attempts, not kept

vmid is still the bottom of the stack of two source-unit diodes, about
7 Mohm, with 0.5 pF (Cm, 18 um by 18 um) on it and the sink unit Mmn below.
The pair gates of the comparator and the gain cell couple the triangle into
it, and the osc bench gives 6.0 mV to 6.7 mV of ripple over a period at the
five corners (schematic) against the vmid_ripple row's 1 mV. Three buffers
were built. The third met the row at every corner in the block benches and
failed in the whole run with the drawn core (below), so the stack is the
design in spice/bias.spice.

## Attempt 1: follower with a local loop

The stack set a reference node vr. A replica NMOS diode Mr at Iu/2 lifted vr
by one V_GS to vg, and a follower Mv1 at the same Iu/2 brought vmid back down
to vr. A PMOS Mv2 closed a local loop through the follower's drain x, so that
vmid was driven at about 1/(gm1 gm2 r_x). Cm was raised to 40 um by 40 um and
vg carried 0.5 pF. It added 1.5 Iu (15 nA), and vmid sat about 9 mV above the
stack's level at tt.

Ripple of vmid over a period, osc bench (schematic):

| Step | tt | ff_hot | ff_cold | ss_hot |
|---|---|---|---|---|
| Cm 18 um, no filter on vg | 1.52 mV | | | |
| with 0.5 pF on vg | 1.25 mV | | | |
| Cm 30 um | 0.90 mV | 0.86 mV | 1.19 mV | 0.92 mV |
| Cm 40 um | 0.75 mV | | 0.89 mV | |
| Cm 40 um, working tree of the final run | 1.32 mV | 1.01 mV | 1.26 mV | 2.13 mV |

The first four rows were run with the other blocks as they stood at the start
of this work, the last with
`signoff sim signoff/rutsine.toml bias bias_loop osc startup powerdown --out DIR -j 2 --samples 0`,
after the comparator and the output stage had changed.

With the buffer the bias bench gave bias-ready at 73.2 us to 88.8 us, the
sine bench at tt a THD of -34.7 dBc, a wake-up of 208 us and 0.547 uW, and
the currents bench 66.8 nA for the bias block at tt.

### Failure: power-down leakage

With x held at vdd in power-down, Mv2 (thin PMOS) and Mv1 (thin NMOS) each had
vdd across them, and the powerdown bench at ff_hot gave 15.2 nA against the
specification's 10 nA (14.9 nA with Mv2 made 1 um by 4 um). Pulling x to vss
with a thick-oxide NMOS and cutting Mv2 off at its source with a thick-oxide
header brought it to 8.28 nA.

### Failure: the local loop is barely stable

The final run with the buffer stopped with a timestep too small in the
powerdown bench at ff_hot, the startup bench at ss_cold and ff_cold and the
osc bench at ss_cold, and the bias block alone found no operating point at
ss_cold, where the same block without the buffer converges. The loop has two
poles of about the same frequency: x, at r_x C_x with r_x near 1 Gohm, and
vmid, at gm1 / C_vmid, both near 10 kHz to 30 kHz at Iu/2, with a DC gain of
gm2 r_x, about 150, so by the two-pole estimate its margin is a few degrees.
The buffer was taken out.

### What a working buffer needs

One of the two poles must dominate. A capacitor on x that makes it dominant
sets the loop's bandwidth at gm2 / C_x and needs C_x above C_vmid, which gives
back most of the gain at 10 kHz. By the same estimate, a resistive load on x that limits
the gain to about 5 keeps x fast and makes vmid dominant with about 85
degrees, but lowers the impedance only six times, which is not enough alone
for 1 mV. The next
attempt should combine a low-gain, fast first stage with a larger Cm, and
be judged in the osc bench after the ss corners of that bench are repaired
(see the report on the osc bench at ss_cold and ss_hot).

## Where the ripple comes from

With vmid held by a large capacitor in the osc bench at tt (schematic, a probe copy of the deck), the pair gates draw a near-square current of about ±0.47 nA from vmid, whose sign follows the ramp's direction. On top of that there are current pulses after each turn of the triangle. At ss_cold the comparator's detector node hi swings by 0.6 V while its pair device Mb2 is near the edge of saturation, and about 1 nA flows for roughly 10 us. A passive node needs about 0.75 Mohm to keep the square part under 0.7 mV. That is 48 nA in a single weak-inversion diode. A larger Cm alone needs about 35 pF.

## Attempt 2: pair with a bled diode load, Cm 50 um

vr is the old stack (Mm1, Mm2 and Mmn), which now drives only a gate and keeps its 0.5 pF (Cv, 18 um by 18 um). vmid is driven by a local loop. An NMOS pair on Iu compares vmid with vr. The vmid side's current is mirrored onto x at 0.9 (Mby, Mbx). The vr side draws on x, which is loaded by a small PMOS diode Md. Md therefore carries only the difference, about 0.07 Iu, and sees the pair's whole gm1. Mo copies Md into vmid against a sink unit Mk. The buffer gives G = K gm1 on vmid, where K is the Mo to Md ratio, and x has under 10 fF, so its pole stays well above the crossover that Cm sets. Every PMOS of the buffer sits under the existing header (mh). Mo was 10 um by 0.5 um and Md 0.5 um by 0.5 um (K about 16 at tt), with Cm 50 um by 50 um (3.9 pF).

An earlier form, in which a PMOS source of 0.45 Iu replaced the mirror, was only checked at its operating point. Its single-ended pair gives G = K gm1 / 2, so about 1.2 uS, which was too little. It was not run in the osc bench.

The bias block draws 20.9 nA more at tt (bias bench, idd_na 79.1 nA against 58.2 nA).

vmid ripple, osc bench, schematic, `signoff sim signoff/rutsine.toml osc --corner C --schematic --samples 0`:

| tt | ss_cold | ff_hot | ff_cold | ss_hot |
|---|---|---|---|---|
| 0.75 mV | 1.14 mV | 0.84 mV | 0.81 mV | 0.73 mV |

### Failure: vr carries the comparator's kicks to vmid

The row is missed at ss_cold. vmid follows vr as it should, but vr moves by ±0.34 mV for about 10 us after each turn. The comparator's edges kick nb by +0.5 mV and -0.6 mV, and Mmn turns that into a current step of about 2% into the stack's 7 Mohm. With 0.5 pF the stack's time constant is 3.5 us, so vr follows the kick. The fix is 2.5 pF on vr (Cv 40 um by 40 um, 17 us), in attempt 3. That alone took ss_cold from 0.94 mV to 0.50 mV, with Cm 70 um and K about 38 (osc bench, ss_cold, schematic).

## Attempt 3: same buffer, filtered reference, smaller output device

Mo is now 2 um by 0.5 um and Md 0.3 um by 5 um. The gate area on x is lower, so K can be higher at the same pole on x. K is 19 to 45 over the corners (ff_cold to ss_hot), because Md is narrow and Mo short. G is about 3.4 uS at tt. Cm is 60 um by 60 um (5.5 pF) and Cv is 40 um by 40 um (2.5 pF). The buffer's PMOS wells are on vdd. Its offset puts vmid -1.0 mV to +2.3 mV from vr over the corners (operating point of the bias block alone).

Current. The tail and Mk are each one unit. The bias block draws 79.1 nA in the bias bench at tt against 58.2 nA before, which is 20.9 nA more. The sine bench gives the power row below.

Capacitor area. Cm and Cv take 3600 um2 and 1600 um2, in place of the former 324 um2 Cm, so 4876 um2 of cap_cmim is added (about 7.5 pF).

Two-pole estimate at tt. The dominant pole is at vmid, and the crossover is G / C_vmid. That gives 94 kHz with 5.7 pF (Cm and the bias bench's 0.2 pF) and 63 kHz with 8.5 pF (Cm and 3 pF of running gate load). The second pole is at x, gm_d / C_x, with 0.33 nA in Md (10 nS) on about 9 fF, so near 180 kHz. The estimate is 90 - atan(94/180) = 62 degrees and 90 - atan(63/180) = 71 degrees. The pair's source node and the mirror node each sit above 1 MHz.

Loop gain, breaking the loop at the vmid-side pair gate, bias block alone (probe deck, AC, schematic), with 0.2 pF, 3 pF and 5 pF on vmid:

| Load | tt | ss_cold | ff_hot | ff_cold | ss_hot |
|---|---|---|---|---|---|
| 0.2 pF | 90 kHz, 64.6 deg | 92 kHz, 58.9 deg | 75 kHz, 73.2 deg | 82 kHz, 75.7 deg | 79 kHz, 58.8 deg |
| 3 pF | 63 kHz, 71.7 deg | 67 kHz, 66.3 deg | 50 kHz, 78.7 deg | 54 kHz, 80.5 deg | 58 kHz, 66.2 deg |
| 5 pF | 52 kHz, 74.8 deg | 56 kHz, 69.8 deg | 40 kHz, 80.9 deg | 43 kHz, 82.4 deg | 49 kHz, 69.7 deg |

The DC loop gain is 51 dB to 58 dB.

### Failure: a pull-up on x fed the stack in power-down

The first run of attempt 3 pulled x to vdd in power-down, so that Mo would start off at enable. The powerdown bench then gave 27 nA to 556 nA (ioff, schematic, five corners). With x at vdd and y floating low, Mbx conducted from x into mh, and mh fed the stack into the vr pull-down. The PMOS drains on x also forward-biased into wells on mh. The pull-up was taken out and the wells were moved to vdd. Without the pull-up, x and mh both float low in power-down. At enable Md recharges x within microseconds, and Mo's first charge goes into a vmid that still has to rise. The powerdown bench then gave 8.29 nA at ff_hot and 0.61 nA at tt.

### Failure: the operating point of the shaper bench fell back to a transient one

With Md at 0.3 um by 4 um (K 15 to 36) the osc bench gave 0.47 mV to 0.62 mV at the five corners. The shaper bench's THD at tt was -34.4 dBc against -36.8 dBc with the old vmid, because the operating point before its transient failed (dynamic and true gmin stepping and source stepping). ngspice's transient fallback left nb at 0.27 V and vmid at 0.37 V, and the run went on from there without a solver stop. An operating point alone of the gain, shaper, core and loop benches, with their own .nodeset, failed in 4 of the 20 corner and bench pairs, all at tt except the loop bench at ff_hot. The old vmid failed in 1 (the loop bench at tt, operating point alone, where the bench itself starts from a DC sweep). With Md at 3 um, 5 um or 6 um long, or the mirror at 0.8, every pair converged, so the failure is a fragile Newton path more than a second solution. The buffer has none: with vmid low, the vr side takes the tail and turns Mo on, and with vmid high the mirror lifts x and turns Mo off. Md was set to 5 um, and a note beside it asks for the check after any change of the ratio.

### Final figures

Final figures of attempt 3, schematic, every row run at the five corners with
`signoff sim signoff/rutsine.toml osc bias bias_loop powerdown shaper startup --corner tt,ss_cold,ff_hot,ff_cold,ss_hot --schematic --samples 0 -j 2`.
The second figure in each cell is the same run on the old bias block (same tree, same command).

| Row | tt | ss_cold | ff_hot | ff_cold | ss_hot |
|---|---|---|---|---|---|
| vmid_ripple (mV, at most 1) | 0.47 / 6.36 | 0.54 / 6.04 | 0.48 / 6.35 | 0.57 / 6.32 | 0.43 / 6.24 |
| osc_slope (0.98 to 1.02) | 1.014 / 1.007 | 1.009 / 1.014 | 0.990 / 0.990 | 1.014 / 1.020 | 1.004 / 1.003 |
| osc_rise_change (%, within 3) | -0.70 / -0.44 | -0.25 / -1.35 | -0.70 / -1.10 | -0.51 / -1.91 | -0.37 / -0.51 |
| osc_fall_change (%, within 3) | -0.34 / 0.74 | -0.33 / -0.29 | 0.45 / 0.73 | 0.20 / 0.49 | -0.14 / 0.26 |
| oscillator frequency, 1/(tu2 - tu) (kHz) | 10.45 / 9.67 | 9.88 / 9.14 | 10.37 / 9.66 | 11.80 / 10.87 | 8.75 / 8.16 |
| bias_ready (us, at most 100) | 75.5 / 76.8 | 157.9 / 159.2 | 42.6 / 45.7 | 57.7 / 59.1 | 89.2 / 90.7 |
| bias bench idd_na (nA) | 79.1 / 58.2 | 80.5 / 61.6 | 98.4 / 74.8 | 83.5 / 61.5 | 76.0 / 55.8 |
| bias_loop_pm (deg, at least 45) | 16.6 / 16.5 | 24.1 / 24.4 | 29.2 / 28.8 | 13.4 / 13.3 | 20.8 / 20.7 |
| ioff (nA, at most 10) | 0.61 / 0.59 | 0.17 / 0.17 | 8.29 / 8.23 | 1.52 / 1.48 | 1.04 / 1.02 |
| startup (us, at most 300) | 304.0 / solver stop | 465.2 / 473.0 | 260.0 / 263.2 | 260.2 / 266.4 | 351.4 / 353.6 |
| shaper_thd_10k (dBc, at most -30) | -36.77 / -36.78 | -34.76 / -34.81 | -36.27 / -36.17 | -38.56 / -38.51 | -34.89 / -34.92 |
| shaper_z_err (at most 0.03) | 0.0174 / 0.0174 | 0.0065 / 0.0065 | 0.0407 / 0.0407 | 0.0191 / 0.0192 | 0.0133 / 0.0133 |

These runs were made before the shaper's sink line got its follower, so the shaper_z_err row is that of the plain line (doc/notes/shaper-z-gain.md). The old tree's startup run at tt stopped with a timestep too small on the bench source's setting node (xsrc.set) at 178 us. The shaper's well, sink and pair rows move by under 25 mV and stay within their limits. None of the runs of attempt 3 stopped the solver or fell back to a transient operating point. The osc and powerdown benches at ss_hot need source stepping for their operating point, as they did before.

At tt only, `signoff sim signoff/rutsine.toml sine gain loop cmp --corner tt --schematic --samples 0` (schematic core), against the old bias block where it was run:

| Figure at tt | Attempt 3 | Old vmid |
|---|---|---|
| sine THD (dBc) | -40.5 | -35.3 |
| sine H2, H3 (dBc) | -50.9, -43.0 | -45.8, -36.1 |
| sine frequency (kHz) | 10.43 | 9.65 |
| sine amplitude (nA) | 38.2 | 38.5 |
| wake-up (us) | 202.9 | 208.7 |
| power (uW) | 0.548 | 0.523 |
| on and off excursion | 0.33, 0.52 | 0.33, 0.69 |
| gain_x_10k (%) | 0.30 | |
| loop_pm (deg) | 46.2 | |
| cmp_xpk, cmp_td, cmp_static | 0.434, 2.96 us, 0.385 | |

The oscillator runs 7% to 9% faster at every corner, because vmid no longer follows the triangle by about 9% of its swing, so vtri - vmid now crosses the comparator's thresholds sooner. The osc bench gives 11.80 kHz at ff_cold against the freq row's 12.5 kHz (sine bench, not run at ff_cold here). The charge current of the oscillator sets the period and may need to be trimmed for the new vmid.

### Failure: the whole run with the drawn core

`signoff run signoff/rutsine.toml` on the tree with attempt 3, the sink line's
follower and the drawn core (extracted) failed where the same tree without
the buffer passes. The shaper bench's operating point fell back on ngspice's
transient start at tt and ff_hot and gave a 10 kHz THD of -9.3 dBc and
-7.1 dBc. The comparator and loop benches at ss_hot found no turns and no
crossover. The sine bench at ff_hot and half of its 16 samples at tt ended
with iout never settling within 5% of its final peaks, and the startup bench
at four corners did the same. The vmid_ripple row gave 0.39 mV to 0.56 mV and
the power row 0.561 uW at tt in the same run. The cause was not found in the
time of this work. The schematic runs above had converged at every corner, so
the next step is an operating point of each failing bench with the drawn core
and the buffer, with vr and vmid in its .nodeset.

### Netlist of attempt 3

The devices of attempt 3 that replaced the stack's output, as they stood in spice/bias.spice:

```
XMmh mh off vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMm1 m1 m1 mh mh sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm2 vr vr m1 m1 sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMmn vr nb vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMvo vr off vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XCv vr vss cap_cmim w=40u l=40u
XMbt bs nb vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMba y vmid bs vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbb x vr bs vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMby y y mh vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbx x y mh vdd sg13_lv_pmos w=0.9u l=1u as=0.31p ad=0.31p ps=2.48u pd=2.48u
XMd x x mh vdd sg13_lv_pmos w=0.3u l=5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMo vmid x mh vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk vmid nb vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCm vmid vss cap_cmim w=60u l=60u
XMmo vmid off vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
```
