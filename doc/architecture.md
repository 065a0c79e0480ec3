# rutsine architecture

rutsine is a 10 kHz sine-current source of 40 nA peak for a wearable bioimpedance front end on IHP SG13G2. A relaxation oscillator ramps a 2 pF cap_cmim between two thresholds, a weak-inversion PMOS pair (the gain cell) turns the triangle into a differential current x, a back-gate translinear loop of sg13_lv_pmos maps x to z = (x - x^3)/(1 + x^2), and an output stage with a current gain of 7 drives the sine into the electrodes. Every current is a ratio of the chip's 10 nA reference. The design is budgeted at about 0.55 uW from 1.2 V and holds its figures over the corners and the kit's mismatch without a trim.

This document describes the design as it is built. It replaces the first plan in two places (the output stage and the comparator's thresholds), reviewed before they were built, records what was tried for the bias-ready detector, and adds the mismatch budget. The reviews are in doc/design_review.rst.

## Block diagram

```
            +--------------------------------------------------------------+
 iref ----->| bias: nb and pb lines with push-pull boosts, pin clamp,       |
 en ------->|       vmid buffer, settled-line bias-ready, park, en gating  |
            +----+-----------------+-----------------+---------------------+
                 |                 |                 |
            +----v-----+   up/dn  +v-------------+   |
            | osc      |<---------| cmp          |---+---------------------> phase
            | 2 pF MIM |--------->| static       |   |
            +----+-----+   vtri   | threshold    |   |
                 | vtri, vmid     | sinks, latch |   |
                 |                +--------------+   |
            +----v-------------------------------+   |
            | core: gain cell drains into D5, D6 |   |
            |       shaper, wells A and B        |   |
            +----+-------------------------------+   |
                 | oa = Iu(2 + z), ob = Iu(2 - z)    |
            +----v-------------------------------+   |
            | out: 2 Iu taken off by a matched   |<--+
            |      line, push and pull x 7       |-----------------------> iout
            +------------------------------------+
```

## Operating principle

The comparator's pair is the gain cell's device at the gain cell's current density, with its wells on vdd. Its tail is I_T, and each side's whole drain current runs into a static sink of r I_T. The upper threshold is reached when the vtri side's current exceeds the sink, that is at x = 2r - 1 in the gain cell's own terms, and the lower one symmetrically on the vmid side. Both the threshold ratio r and the gain cell's x are current ratios of identical weak-inversion pairs, so x_pk tracks over temperature and process. The detector delay adds an overshoot of about 0.05 in x, so r is set from the simulated x_pk, not from the formula. The chain's THD is lowest at x_pk = 0.44 (-43.5 dBc from the ideal transfer functions), and the design holds x_pk within 0.42 to 0.46 at every corner.

The gain cell's drains feed the M5 and M6 drain nodes (D5, D6) against static 2 Iu sinks, so M5 carries Iu(1 + x) and M6 carries Iu(1 - x). The back-gate loop (Mulder et al., Translinear sin(x)-circuit in MOS technology using the back gate, sections II and III) sets I3/I2 = (I5/I6)^2 with I1 = I4, and the duplicates M5d and M6d give oa = I3 + I6' = Iu(2 + z) and ob = I2 + I5' = Iu(2 - z). doc/shaper.md gives the details.

The loop is exact when the gain tail, the S23 tail and each of the D5 and D6 sinks carry the same current. The two tails are pairs of matched 92 um2 source units on pb. The sinks are mirrored from a local line that a third such pair drives, and each sink and the line's diode is a stack of sixteen NMOS of 800 um2 in all, so the sink follows the diode within 1.8% while D5 moves from 0.2 V to 0.72 V over the corners.

The period is T = 4 C V_h / Ich + 4 t_d, and the peak output current is i_pk = G (oa - ob)_pk = 2 G z_pk Iu.

## Output stage

The output stage is class A, and both of its gain mirrors are PMOS, so that push and pull lag alike over the corners. At node A the shaper's oa = Iu(2 + z) meets a static sink of 2 Iu + Iq, and the remainder Iq - Iu z is drawn from a PMOS diode through an NMOS cascode, which holds A near 0.5 V where the shaper's output devices stay saturated. Node B does the same with ob and gives Iq + Iu z. The push is seven cascoded copies of A's diode. The pull is 3.5 copies of B's diode into an NMOS diode whose two cascoded copies pull from iout, so

    iout = G (Iq - Iu z) - G (Iq + Iu z) = -2 G Iu z,   G = 7

The static 2 Iu comes from the output's own copy of the shaper's sink line (one matched source unit and a stack-of-sixteen diode, with copies of the same structure), so it tracks the DC of oa and ob, which is the D5 and D6 sink current. The subtraction's offset (sink copies, the S23 tail against the gain tail, the duplicates and the Iq sinks) has a sigma of about 0.15 nA, and Iq = 6 nA keeps the idle above three times its 3-sigma offset with the 3 nA signal on top, so neither side cuts off. The output's DC offset from the push and pull mismatch (a few nA) flows into the electrodes' 200 kohm.

Each path is sized by Pelgrom for a gain sigma of 2% (A_VT of 2.2 mV um for sg13_lv_pmos, n U_T of about 33 mV): PMOS units of at least 12.6 um2. At nA levels such a mirror lags by tau = C n U_T / I, and by the Pelgrom law tau sigma^2 = C'_g A_VT^2 (1 + G)^2 / (G n U_T I), about 1.7 us here. The lag of each path depends on its current, but push and pull carry mirror images of the same current through mirrors of the same kind, so the even part of the lag cancels between them, and the NMOS 1:2 at the output, at 21 nA, adds little lag. A prototype (schematic, ideal cascode biases and static sinks, driven by mirrored currents of Iu(2 +- 0.3 sin)) gave a gain of 6.8 to 7.7, H2 of -47 to -54 dBc and H3 of -44 to -47 dBc at the five corners, with 76 nA of supply. A class-AB split with a PMOS push and an NMOS pull was tried first and gave H2 of -25 to -37 dBc, because the NMOS mirror that 2% needs lags four times more than the PMOS one and the split's even part then fails to cancel.

## Comparator thresholds

The first cut compares each side's current with k times the other side's through moving diode loads of 4.5 um2, one set of loads for each threshold. Under 16 mismatch samples at tt the threshold centre spreads by 0.0176 in x (sigma) and x_pk by 0.0174 (cmp bench, schematic), the largest term of the shaper's x offset and of the frequency spread. Static threshold sinks on the tail's own line were tried in scratch and missed their delay and settling by a wide margin within the current budget (doc/notes/cmp-static-threshold.md).

The comparator therefore shares one ratio between both thresholds. One diode load D and one ratioed copy K of k units serve both: while the triangle rises, D takes the vmid side's detector half and K's copy is compared with the vtri side's half on the single detector node N; while it falls, switches at the pair's drains exchange the two sides. Both thresholds then rest on the same D and K, so their mismatch moves both turning points outward or inward together and never moves their centre, which is left to the pair's own offset (about 0.002 in x with 200 um2 devices) and the switches' leakage. The shared loads can be made larger than the first cut's for a smaller x_pk spread, because one diode line now carries the gate capacitance that two carried. N rises once at each threshold and falls again as soon as the exchange takes effect, so the latch becomes a toggle: a master-slave pair of the first cut's NOR latches, clocked by N, keeps the state between pulses. The detectors, the buffers, the park behaviour and the ports stay as they are, and so does the current budget.

## Bias and bias-ready

The nb line is set by the reference device at the iref pin and the pb line by an nb unit into a PMOS diode, each charged at enable by a follower boost. While en is low the iref pin floats up to the reference source's compliance, so at enable the pin's capacitance (up to 3 pF) discharges through the reference device. The reference current then settles with the pin's own time constant, C_pin n U_T / iref, about 10 us to 20 us at 3 pF, so the lines are within 2% about 50 us to 80 us after enable.

bias-ready is meant to be asserted once the reference has settled, and the timing capacitor stays parked at vmid until then. Four detectors were built and taken out again (doc/notes/bias-ready-settled.md): every current on the chip derives from the same reference, so a comparison of two of them cannot tell an overshoot from a settled line, and a slope detector on the reference node responds ten times slower than the error it should see. The first cut's detector (a capacitor charged by a source unit against half a sink unit) is kept. With 3 pF on the pin it releases the park 1 us to 3 us after enable while vmid is still far from its final level, and the parked vtri then catches up at the ramp rate, which costs the wake-up row at the fast corners. A timing capacitor whose bottom plate is vmid, with a vmid buffer that sinks and sources the charging current, would make the triangle follow vmid at any release time. It is not built, and it would change the oscillator's architecture.

The reference loop from node d through the nb follower and the reference device back to d has 42 degrees of margin at tt with 3 pF on the pin and 4 degrees with none (bias_loop bench). A fixed capacitor on d that gives 64 degrees with no pin capacitance slowed the loop's correction of nb and cost 7 dB of THD at tt, so it is not fitted either.

vmid, two source-unit V_SG below vdd, carries 6 mV to 7 mV of ripple from the pair gates. A buffer that holds it under 1 mV needs the output impedance of a flipped voltage follower at 10 kHz to 50 kHz, with compensation for the parked load, and is not built.

## Ports

| Pin | Direction | Range and load |
|---|---|---|
| vdd | supply | 1.08 V to 1.32 V |
| vss | ground | return and substrate |
| iref | input | 10 nA sourced into the pin, with up to 3 pF on it; disconnected while en is low |
| en | input | enable, active high, CMOS levels |
| iout | output | sine current into the electrode load, which returns to 0.6 V; high impedance while en is low |
| phase | output | comparator state, full swing, high while the triangle rises |
| ready | output | asserted once three whole periods have passed after en rises; low while en is low (control logic, not built yet) |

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
| reference, counted at vdd | 10 | 10 | |
| Total | 439 (0.527 uW) | 466 (0.559 uW) | |

The power limit of 0.6 uW is 500 nA at 1.2 V, so about 34 nA remain for the control logic's gated rail and for faster well loops.

## Mismatch budget

Each term is a sigma at tt. The budget splits each figure over the blocks, and each block's term is checked by a row of the project's own with 16 fixed-seed samples on its short bench.

| Figure | Term | Sigma |
|---|---|---|
| x offset (threshold centre against the shaper's zero) | comparator centre | 0.005 |
| | gain pair (200 um2 a device) | 0.0033 |
| | D5 against D6 sink (800 um2 each) | 0.0057 |
| | total | 0.0082 |
| Peak current | pb unit against iref | 1% |
| | core scale (tails and sinks) | 1% |
| | output gain | 1.5% |
| | total | 2.1% |
| Frequency | x_pk (0.006, or 1.6% of V_h) | 1.6% |
| | charge source and discharge mirror | 1% |
| | pb unit against iref | 1% |
| | total | 2.1% |

The x offset gives H2 of about 1.5 times the offset (an FFT of the ideal chain), so 2 sigma gives -32.6 dBc and 3 sigma -29.1 dBc before the other terms. The 16-sample row holds with about 2 dB at 2.5 sigma. The frequency row of the project's own holds sigma over mean to 2.3%, which keeps the corners (-18% to +18% about tt) and 3 sigma inside 25%.

## Wake-up, start-up and power-down

While en is low the iref pin is disconnected, every line discharges and the logic is off. At enable the boosts charge the lines with the timing capacitor parked at vmid and the comparator held in its charging state. Once bias-ready is asserted, the first threshold comes after a quarter period at full amplitude. The budget is 100 us to bias-ready and 200 us to 5% of the final amplitude at the worst corner. In power-down every branch from vdd is open, PMOS gates go to vdd and NMOS gates to vss, and the budget is 5 nA at ff_hot.

## Headroom

At ss_cold (1.08 V, 0 C) the D5 and D6 sinks keep about 0.2 V of V_DS, which the stacks of sixteen still hold in saturation, and the gain pair keeps 0.36 V of V_SD. The output's nodes A and B sit at 0.52 V (ss_cold) to 0.67 V (ff_hot), below the shaper's output devices' sources by more than 0.15 V, and the push and pull copies keep 0.48 V and 0.6 V across their cascodes.

## Stability

Each well loop runs from the M5 (M6) back gate through D5 (D6), the dominant pole of 0.1 pF, and the M7 (M8) follower into the well. Its phase margin is at least 45 degrees at every corner over the swing. Its unity-gain frequency is 38 kHz to 57 kHz in the first cut, short of the 100 kHz that would make the shaper's 10 kHz THD equal its quasi-static THD. Faster loops need follower current, which the power budget limits to about 40 nA more.

## Layout

layout/core.tcl draws rutsine_core (gain cell and shaper) in Magic from the kit's device generators. Wells A and B are each split in two halves placed A B over B A and joined in metal, with the four devices of each well common-centroid across its halves. The gain pair is interdigitated and common-centroid. The core is extracted and simulated in every bench that instantiates it.
