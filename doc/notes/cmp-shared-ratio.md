# Comparator with one ratio for both thresholds

This comparator was built and tuned with the pin pre-charge bias in the tree. With the bias block as committed, the clean-clone CI run gave no zero crossing of iout after 500 us in the sine bench at four of five corners, so the first-cut comparator is back in spice/cmp.spice and this design stays open. The figures below are from the comparator bench, whose bias lines come from the bench.

## Design

rutsine_cmp (spice/cmp.spice) keeps the first cut's PMOS pair, the gain cell's device twice a side on a 4 Iu tail, and shares one threshold ratio between both turning points. Exchange switches at the pair's drains connect the vmid side to the diode D and the vtri side to the detector node N while the triangle rises, and the other way round while it falls. D is nine NMOS units of 0.4 um by 120 um (48 um2 each), and its copy K on N is four units 1.25% wider, so k = 2.22. N falls once the N side's current drops below D's current over k, that is at x = (k - 1)/(k + 1) of the gain cell, for either threshold. A mismatch of D or K therefore moves both turning points outward or inward together and leaves their centre alone. A clamp from N into D holds N a fixed step above the first stage's trip while the N side carries more than K takes, so D never has to follow the triangle.

The first stage inverts N. Two second stages, one for each threshold, set and reset a NOR latch, and each is enabled about 3 us after its own half period begins, once N has recovered from the turn. A state that does not match the triangle is then corrected at once, because the stage of the threshold already passed is enabled while N stays low. park forces the charging state, and the latch, enables and buffers are thick oxide for their power-down leakage.

| Device | Size | Reason |
|---|---|---|
| D, K units | 0.4 um by 120 um (K 0.405 um) | 48 um2 each for the spread of x_pk; W/L 1/300 keeps D at 4 U_T at ff_hot; K's width sets x_pk in its window at every corner |
| N switches | NMOS and PMOS, 0.3 um by 0.13 um | the PMOS half keeps the pair's N side saturated at ss_cold |
| D switches | NMOS, 0.3 um by 0.13 um | D sits near 0.25 V, where an NMOS switch has ample drive |
| clamp | 0.6 um by 0.13 um | holds N low enough at ss_cold for the pair's N side |
| trip device | three parallel stacks of three 0.3 um by 0.13 um | the W/L of one with nine times its area, for the trip level's spread |

## Results

Comparator bench, schematic, `signoff sim signoff/rutsine.toml cmp --samples 0`:

| Figure | tt | ss_cold | ff_hot | ff_cold | ss_hot |
|---|---|---|---|---|---|
| x_pk | 0.443 | 0.454 | 0.426 | 0.448 | 0.433 |
| t_d (us) | 4.69 | 5.54 | 3.48 | 4.28 | 4.99 |
| static threshold | 0.373 | 0.367 | 0.380 | 0.380 | 0.369 |
| N high (mV) | 529 | 675 | 356 | 474 | 565 |
| trip level on N (mV) | 297 | 388 | 165 | 255 | 321 |

Over 16 fixed-seed samples at tt (`--samples 16 --corner tt`) the threshold centre spreads by 0.0041 in x and x_pk by 0.0045 (sigma), against 0.0176 and 0.0174 for the first cut. The supply current is 47.3 nA at tt. With the planted fault (one unit of D left out), x_pk falls to 0.394 at tt and 0.380 at ff_hot, and the static threshold to 0.323.

## Failures and fixes

**Delay spread.** With a single 0.3 um by 0.13 um trip device, the trip level on N spread by 22 mV (sigma) and x_pk by 0.0072 over the 16 samples, against 0.006 for its row. The delay, and with it x_pk, followed the trip level sample by sample. A longer device of the same W/L would have kept the area but moved the trip level, because the thin-oxide NMOS's threshold falls with length. A 1.2 um by 0.5 um device tripped at 100 mV and gave a delay of 7 us at tt. The stacks of nine keep the short device's threshold and cut the trip spread to 11 mV. They add some capacitance on N, which raised x_pk by about 0.005, and K was widened by 1.25% to bring it back.

**Pair in triode at ss_cold.** With NMOS switches alone on N, the oscillator's rising slope fell to 0.75 of the falling one at ss_cold, vmid rippled by 21 mV and the sine bench gave a THD of -20.9 dBc. At ss_cold vmid sits at 0.31 V, the pair's common source at 0.74 V and N at 0.58 V. The NMOS switch, with 0.5 V of gate drive, dropped 0.15 V, so the vtri side's drain stood 12 mV below its source. That device went into triode, and its 400 um2 of gate loaded vtri. A PMOS half on each N switch brought the slope ratio to 0.886. A clamp of four times the width lowered N to 0.53 V and brought the ratio to 0.979 (osc bench, ss_cold), against 0.98 for osc_slope. A clamp of eight times the width gave 0.420 for x_pk at ff_hot, at the edge of its window, so the factor of four is kept and osc_slope stays open at ss_cold.

**Solver stops.** Several whole-circuit decks stopped with a timestep too small in the first nanoseconds at ss_cold, on the branch of the probe in series with the iref pin or on a supply. A 1 kohm wire between the bench's reference source and the pin, in the bench fixture, let the osc bench run at ss_cold.

**Not in the circuit.** With the bench pre-charge of the iref pin taken out of the bias block, the whole circuit with this comparator gave no tone after 500 us at four of five corners in a clean-clone CI run. Part of that was the bench: its operating point failed, and ngspice's transient fallback started the bench source's 100 pF setting node near vsup, which holds the source off for milliseconds. With the fixture's operating point given 500 Newton steps the first-cut comparator converges at every corner, but with this comparator the powered-down operating point still fails at tt and ss_hot (pull-downs on D and N in power-down did not help, and neither did 5000 steps). The fallback then starts the iref pin near 0 V instead of at the source's compliance, and the sine bench gave (`signoff sim signoff/rutsine.toml sine --samples 0`, schematic blocks with the extracted core, in a copy of the tree whose bench source drove its mirror gate through an ideal buffer and a 1 us filter, so that a failed operating point could not hold the source off):

| Figure | tt | ss_hot |
|---|---|---|
| THD (dBc) | -35.2 | -36.9 |
| amplitude (nA) | 39.1 | 40.0 |
| frequency (kHz) | 9.35 | 8.10 |
| wake-up (us) | 300.1 | 340.7 |

The wake-up misses its 300 us at both, against 212.3 us and 242.1 us with the first cut, and at ff_cold the run stopped with a timestep too small with the committed fixture and did not finish within the run's 10-minute limit with the buffered one. The first-cut comparator is therefore kept, and the rows cmp_centre and cmp_xpk_spread stay open. The operating point was then looked at alone, as ngspice's `op` of the whole sine deck at tt with 1000 Newton steps. It converges with the first-cut comparator put in place of this one, and with this one it fails in gmin and source stepping every time. Leaving out any one group of this comparator's devices (the PMOS halves of the N switches, the clamp, the trip stacks, the copy K, eight of D's nine units, all exchange switches, the enables and their capacitors, the pair, the second stages, or the first stage) did not make it converge either, so no single part is the cause. Its latch and output buffers alone, with the second stages' power-down pull-downs and nothing else of the comparator, also fail, although they give the same powered-down state as the first cut (up high, dn low, park high), and a `.nodeset` of the pin at the supply did not help. The powered-down operating point of the whole circuit is therefore fragile in itself, and the first cut happens to converge. The next step for this design is to find the node that keeps the operating point from converging, for example by driving the comparator's outputs from ideal sources and adding its blocks back one at a time, and then the 16-sample sine run.
