# rutsine architecture

rutsine is a 10 kHz sine-current source of 40 nA peak for a wearable bioimpedance front end on IHP SG13G2. A relaxation oscillator ramps a 2 pF cap_cmim between two thresholds, a weak-inversion PMOS pair (the gain cell) turns the triangle into a differential current x, a back-gate translinear loop of sg13_lv_pmos maps x to z = (x - x^3)/(1 + x^2), and an output stage with a current gain of 7 drives the sine into the electrodes. Every current is a ratio of the chip's 10 nA reference. The design is budgeted at about 0.55 uW from 1.2 V and holds its figures over the corners and the kit's mismatch without a trim.

This document describes the design as it is built. It replaces the first plan in two places (the output stage and the bias-ready detector), each reviewed before it was built, records a comparator with one threshold ratio that was reviewed and built but is not in the circuit, and adds the mismatch budget. The reviews are in doc/design_review.rst.

## Block diagram

```
            +--------------------------------------------------------------+
 iref ----->| bias: nb and pb lines with follower boosts, settled-reference |
 en ------->|       bias-ready, vmid, park, en gating                      |
            +----+-----------------+-----------------+---------------------+
                 |                 |                 | rdy
            +----v-----+   up/dn  +v-------------+   |
            | osc      |<---------| cmp          |---+---------------------> phase
            | 2 pF MIM |--------->| k-ratioed    |   |
            +----+-----+   vtri   | loads, one   |   |
                 | vtri, vmid     | per threshold|   |
                 |                +--------------+   |
            +----v-------------------------------+   |
            | core (drawn): gain cell drains     |   |
            |   into D5, D6; shaper, wells A, B  |   |
            +----+-------------------------------+   |
                 | oa = Iu(2 + z), ob = Iu(2 - z)    |
            +----v-------------------------------+   |
            | out: 2 Iu taken off by a matched   |<--+
            |      line, push and pull x 7,      |-----------------------> iout
            |      clamped until rdy and a timer |
            +------------------------------------+
```

## Operating principle

The comparator's pair is the gain cell's device at the gain cell's current density, with its wells on vdd. One device of each side runs into a diode load and the other into its detector, which compares it with k = 2 + 1/5 times the other side's diode current through identical units. The upper detector fires when the vtri side carries k times the vmid side, that is at x = (k - 1)/(k + 1) in the gain cell's own terms, and the lower one symmetrically. Both the threshold ratio and the gain cell's x are current ratios of identical weak-inversion pairs, so x_pk tracks over temperature and process. The detector delay adds an overshoot of about 0.05 in x, so k is set from the simulated x_pk, not from the formula. The chain's THD is lowest at x_pk = 0.44 (-43.5 dBc from the ideal transfer functions), and the design holds x_pk within 0.42 to 0.46 at every corner.

The gain cell's drains feed the M5 and M6 drain nodes (D5, D6) against static 2 Iu sinks, so M5 carries Iu(1 + x) and M6 carries Iu(1 - x). The back-gate loop (Mulder et al., Translinear sin(x)-circuit in MOS technology using the back gate, sections II and III) sets I3/I2 = (I5/I6)^2 with I1 = I4, and the duplicates M5d and M6d give oa = I3 + I6' = Iu(2 + z) and ob = I2 + I5' = Iu(2 - z). doc/shaper.md gives the details.

The loop is exact when the gain tail, the S23 tail and each of the D5 and D6 sinks carry the same current. The two tails are pairs of matched 92 um2 source units on pb. The sinks are mirrored from a local line that a third such pair drives, and each sink and the line's diode is a stack of sixteen NMOS of 800 um2 in all, so the sink follows the diode within 1.8% while D5 moves from 0.2 V to 0.72 V over the corners. At ff_hot the line's diode sits under 5 U_T and loses its gates' leakage, which puts the sinks 3.2% over the tails and costs z 15% of its slope against x. A follower that lifts the line's drain met shaper_z_err at every corner on the schematic but slowed the whole circuit's start-up, and was taken out (doc/notes/shaper-z-gain.md).

The period is T = 4 C V_h / Ich + 4 t_d, and the peak output current is i_pk = G (oa - ob)_pk = 2 G z_pk Iu.

## Output stage

The output stage is class A, and both of its gain mirrors are PMOS, so that push and pull lag alike over the corners. At node A the shaper's oa = Iu(2 + z) meets sinks of 2 Iu and Iq = 0.55 Iu, and the remainder Iq - Iu z is drawn from a PMOS diode through a thick-oxide cascode, which holds A at 0.3 V to 0.44 V where the shaper's output devices stay saturated. Node B does the same with ob and gives Iq + Iu z. The push is seven cascoded units of A's diode. The pull is four units of B's two-unit diode into an NMOS diode, whose 2:7 copies pull from iout through a cascode, so

    iout = 7 (Iq - Iu z) - 7 (Iq + Iu z) = -14 Iu z

The sinks are copies of the stage's own sink line, one of the shaper's matched source units into a stack of sixteen, so they follow the D5 and D6 sinks that set the DC of oa and ob. Each path is sized by Pelgrom for a gain sigma of 2% or less (17.5 um2 PMOS units, 35 um2 NMOS fingers), and the out bench gives 1.2% to 1.5% over 16 samples. The remainder's offset is about 0.44 nA (sigma), so Iq = 5.4 nA is four times its 3-sigma offset and neither side cuts off in any sample. A 0.5 pF pad on the push diode makes the push lag as much as the pull with its NMOS stage, which cancels H2.

The push and pull diodes are clamped (ga and gb at vdd, the NMOS diode at vss) until en, bias-ready and a settling timer all hold. The timer charges 1 pF from a source unit through a long thick-oxide limiter from enable, so it runs out 55 us to 165 us after enable, after the lines' overshoot. At power-down en clamps them at once. This holds the output's excursion at enable within the final peak. At power-down the clamps' fast edges kick iout beyond twice the final peak for tens of nanoseconds. doc/notes/out-class-a.md gives the stage's figures and failures, and a release by steering that was built and not kept.

## Comparator thresholds

The comparator built is the first cut: each side's current is compared with k times the other side's through diode loads of 4.5 um2 units, one set of loads for each threshold. Under 16 mismatch samples at tt its threshold centre spreads by 0.0176 in x (sigma) and x_pk by 0.0174 (cmp bench, schematic), against the project's rows of 0.005 and 0.006. It is the largest term of the shaper's x offset and of the frequency spread, and the rows cmp_centre and cmp_xpk_spread stay open on the pending list. Static threshold sinks on the tail's own line were tried and missed their delay and settling within the current budget (doc/notes/cmp-static-threshold.md).

A comparator that shares one ratio between both thresholds was built and is not in the circuit. One diode line D of nine 48 um2 units and one copy K of four units served both thresholds, exchanged between the pair's sides at each turn, so a mismatch of D or K moved both turning points together and never their centre. In the comparator bench it met every row: x_pk 0.426 to 0.454 and a delay of 3.5 us to 5.5 us at the five corners, and a centre spread of 0.0041 and an x_pk spread of 0.0045 over 16 samples at tt. In the whole circuit the powered-down operating point did not converge with it at tt and ss_hot, and the sine bench gave a wake-up of 300.1 us at tt and 340.7 us at ss_hot against 300 us (schematic blocks with the extracted core, with a bench source whose mirror gate was buffered and filtered). doc/notes/cmp-shared-ratio.md gives the design and its runs.

## Bias and bias-ready

The nb line is set by the reference device at the iref pin and the pb line by an nb unit into a PMOS diode, each charged at enable by a follower boost. bias-ready is asserted once the reference has settled. The reference node d sits in a narrow band only while the reference carries iref, above it while the pin's charge still flows and below it while nb is too high. Outside the band a hold capacitor is reset, and inside it the capacitor charges from a source unit until a starved thick-oxide stage trips (doc/notes/bias-ready-settled.md). bias-ready comes 46 us to 159 us after enable, over 100 us at ss_cold, and after a supply ramp the bench source alone takes about 150 us to charge the pin's 3 pF at ss_cold. A pin pre-charge and a hold with two thresholds met both rows in the bias and startup benches but took the running operating point from the benches that need one, and were taken out again (doc/notes/bias-startup-slow.md).

The reference loop from node d through the nb follower and the reference device back to d has about 39 degrees of margin with 3 pF on the pin and about 13 degrees with none at tt (bias_loop bench, the bias block alone with the other blocks' gate loads as capacitors). Every compensation tried that reaches 45 degrees with a bare pin also lowered the crossover from about 200 kHz to 40 kHz or less and raised nb's impedance at 10 kHz to 40 kHz, which cost THD before, so none is fitted (doc/notes/bias-loop-margin.md).

vmid, two source-unit V_SG below vdd, carries 7 mV to 9 mV of ripple from the pair gates. A follower with a local loop cut it to about 1 mV but was barely stable with the parked load and stopped the solver in several runs. A buffer from a filtered copy of the stack met the 1 mV row at every corner in the block benches, but in a whole run with the drawn core, which also held the sink line's follower, the shaper, comparator, loop and sine benches lost their figures, so it was taken out too (doc/notes/vmid-buffer.md).

## Ports

| Pin | Direction | Range and load |
|---|---|---|
| vdd | supply | 1.08 V to 1.32 V |
| vss | ground | return and substrate |
| iref | input | 10 nA sourced into the pin, with up to 3 pF on it; disconnected while en is low |
| en | input | enable, active high, CMOS levels |
| iout | output | sine current into the electrode load, which returns to 0.6 V; high impedance while en is low |
| phase | output | comparator state, full swing, high while the triangle rises |
| ready | output | asserted on the fourth rising phase edge after bias-ready, three whole periods after the first; low while en is low |

## Current budget

Currents at tt. The first column is the first cut's, from a run of the whole circuit with one supply for each block. The second is the budget of this design, which lists every branch the review found.

| Block | First cut (nA) | Budget (nA) | Branches |
|---|---|---|---|
| rutsine_bias | 48 | 48 | first cut, with a vmid buffer of 10 to 20 nA not built |
| rutsine_osc | 10 | 10 | charge source and keeper |
| rutsine_cmp | 47 | 60 | tail 40, threshold reference 7, local line 5, detectors 8 |
| rutsine_gain | 21 | 21 | tail |
| rutsine_shaper | 217 | 225 | VS rail 70, S23 tail 20, sink line 20, followers 100, forcing sinks and replica in VS |
| rutsine_out | 87 | 80 | push and pull idle 42, pull diode 21, remainder diodes 12, sink line 5 |
| sine_ctrl and its rail | | 5 | four flops and the clock tree at 10 kHz, 4.2 nA at tt in the ctrl bench |
| reference, counted at vdd | 10 | 10 | |
| Total | 439 (0.527 uW) | 471 (0.565 uW) | |

The power limit of 0.6 uW is 500 nA at 1.2 V, so about 29 nA remain for faster well loops.

## Control logic

sine_ctrl (rtl/sine_ctrl.sv) is a four-stage count clocked by phase and cleared while bias-ready is low. Because the comparator is parked with phase high until bias-ready, the first rising phase edge comes a quarter period after the release and ready rises on the fourth, three whole periods later. The first two stages also synchronise the release of the clear. The logic is routed by the kit's stock OpenROAD flow (flow/ctrl.tcl) and its routed netlist, with the kit's standard cells as transistors, is part of every whole-circuit bench.

Its rail is cut in power-down by a thick-oxide header on off, with a 1.35 pF MIM capacitor instead of the stock decap cells, which leak, and ready leaves through two NOR gates on vdd that hold it low while en is low (spice/ctrl.spice). The rail comes up at enable while bias-ready is still low, so the count starts cleared. doc/ctrl.md gives the logic's ports, flow results and benches.

## Model

model/rutsine.va is an event-free Verilog-A model of the whole source: a bias-ready state, the comparator as a continuous bistable state, the timing capacitor integrating its charge current, the gain cell's tanh, the shaper's (x - x^3)/(1 + x^2) behind the well loops' lag, and the output stage's gain behind its own lag. The model bench characterises the blocks at each corner, runs the model with those figures and compares it with the whole circuit on transistors. Its THD reads 6 dB to 9.4 dB below the transistors', because the core's distortion at 10 kHz is more than one lag (doc/notes/model-thd.md). doc/model.md gives its equations and parameters.

## Mismatch budget

Each term is a sigma at tt. The budget splits each figure over the blocks, and each block's term is checked by a row of the project's own with 16 fixed-seed samples on its short bench. The last column is measured: a block bench at tt with 16 fixed-seed samples and mismatch left on only in the devices named, every other MOS with mm_ok=0, the core from its schematic (split runs of the shaper bench with `--schematic`, from a throw-away copy of the tree), or the project's own row where the term has one.

| Figure | Term | Budget | Measured | Run |
|---|---|---|---|---|
| x offset, as shaper zero (mV) | comparator centre | 0.005 in x | 0.0176 in x, missed (0.0041 with the shared ratio, not in the circuit) | cmp bench, cmp_centre |
| | gain pair and tail | 0.0033 in x (0.22 mV) | 0.22 mV | shaper bench, spice/gain.spice only |
| | D5 and D6 sinks | 0.0057 in x (0.38 mV) | 0.22 mV (0.31 mV with the gain cell) | shaper bench, the sink stacks and the gain cell |
| | translinear M1 to M6 | | 0.35 mV | shaper bench, M1 to M6 only |
| | forcing sinks N1 and N4 | | 0.26 mV | shaper bench, N1 and N4 only |
| | duplicates M5d and M6d | | 0.20 mV | shaper bench, M5d and M6d only |
| | other shaper devices | | under 0.01 mV | shaper bench, followers, rail, replica, tails, line follower |
| | bias and output stage | | 0.03 mV and under 0.01 mV | shaper bench, spice/bias.spice, spice/out.spice only |
| | core, sum of squares | 0.5 mV | 0.57 mV, missed | |
| | whole core | 0.5 mV | 0.57 mV to 0.87 mV, missed | shaper bench, four draws of 16 |
| Peak current | output gain | 1.5% | 1.2% to 1.5% | out bench, out_gain_spread |
| Frequency | x_pk | 0.006 | 0.0174, missed (0.0045 with the shared ratio, not in the circuit) | cmp bench, cmp_xpk_spread |

The split runs in this table were made on the schematic with the sink line's follower, which was taken out again and does not touch the matched groups, and each is one draw of 16 samples, so each sigma is known to about 18%. The whole core gives 0.77 mV (seed 1), 0.57 mV (seed 2) and 0.87 mV (seed 3), and 0.77 mV with mismatch in the gain cell and shaper only, so the core misses its 0.5 mV. An earlier split that kept the whole shaper in one run gave 0.41 mV and made the budget look met. Halving the core's term needs four times the area in every matched group of the table, which the drawn core does not have yet. doc/notes/shaper-zero-budget.md gives the runs, and signoff/pending keeps shaper_zero open.

The whole circuit's 16 samples at tt and another draw of 16 (seed 2, run once outside CI) are listed in doc/notes/mismatch-rows.md and doc/notes/other-seed.md: two and one samples miss the THD row, each with H2 leading, and the peak current stays within 34.5 nA to 43.8 nA in both. The block benches were also run once at the corner crossings (slow and cold, fast and hot at 1.08 V, sf, fs, and typical with both passive corners); doc/notes/crossings.md gives the figures.

The x offset gives H2 of about 1.5 times the offset (an FFT of the ideal chain), so 2 sigma of 0.0082 gives -32.6 dBc and 3 sigma -29.1 dBc before the other terms. The frequency row of the project's own holds sigma over mean to 2.3%, which keeps the corners (-18% to +18% about tt) and 3 sigma inside 25%.

## Wake-up, start-up and power-down

While en is low the iref pin is disconnected, every line discharges and the logic is off. At enable the boosts charge the lines with the timing capacitor parked at vmid and the comparator held in its charging state, and the output stays clamped. Once bias-ready is asserted, the park is released and the first threshold comes after a quarter period. The output lets go at the later of bias-ready and its own settling timer. The whole circuit reaches 5% of its final amplitude 182.9 us to 243.3 us after enable at the five corners (sine bench, schematic blocks with the extracted core, `signoff run signoff/rutsine.toml` in the work tree of this commit). After a supply ramp with en high it starts after 266 us at ff_hot, 270 us at ff_cold, 312 us at tt, 355 us at ss_hot and 422 us at ss_cold (startup bench in .ci/run on a clean clone of commit 031a4f0, with the routed logic; before the logic's charge tolerance was set, ff_cold stopped with a timestep too small), because the bench source alone charges the pin's 3 pF from 0 V; the pin pre-charge that was taken out gave 189 us to 212 us. In power-down every branch from vdd is open, PMOS gates go to vdd and NMOS gates to vss, and the chip draws 8.2 nA at ff_hot.

## Headroom

At ss_cold (1.08 V, 0 C) the D5 and D6 sinks keep about 0.2 V of V_DS, which the stacks of sixteen still hold in saturation, and the gain pair keeps 0.36 V of V_SD. The output's nodes A and B sit at 0.52 V (ss_cold) to 0.67 V (ff_hot), below the shaper's output devices' sources by more than 0.15 V, and the push and pull copies keep 0.48 V and 0.6 V across their cascodes.

## Stability

Each well loop runs from the M5 (M6) back gate through D5 (D6), the dominant pole of 0.05 pF plus about 35 fF of drawn wiring, and the M7 (M8) follower into the well. With the extracted core the loop bench gives 52.5 degrees and 51.6 kHz at tt, and the loop_pm row holds 45 degrees at every corner over the swing. The crossover stays short of the 100 kHz that would make the shaper's 10 kHz THD equal its quasi-static THD, because a faster loop needs more follower current than the power row leaves (doc/notes/shaper-loop-bandwidth.md gives the attempts). The loop bench steers its operating point into the running state, because the reference and the shaper each have a second DC solution (doc/notes/bench-operating-point.md).

## Layout

layout/core.tcl draws rutsine_core (gain cell and shaper) in Magic from the kit's device generators. Wells A and B are each split in two halves placed A B over B A and joined in metal, with the four devices of each well common-centroid across its halves. The gain pair is interdigitated and common-centroid. The core is extracted and simulated in every bench that instantiates it.
