# Comparator: static thresholds tried, first cut kept

The comparator is still the first cut, with its ratioed diode loads (k = 11/5). The static-threshold structure of doc/architecture.md, section "Comparator thresholds", was built in scratch and simulated, and it missed the delay and settling it needs by a wide margin, so it was not taken into spice/cmp.spice. The cmp testbench now prints the static threshold from a DC sweep of vtri about vmid and the threshold centre x_centre, and you read both against the rows cmp_static, cmp_centre and cmp_xpk_spread.

## First cut in the cmp testbench

All figures are schematic, from `signoff sim signoff/rutsine.toml cmp` at the five corners with 16 fixed-seed samples at each. The delay is timed from the static threshold of the same run.

| Corner | x_static | x_pk | x_centre | t_d (us) | f (kHz) | I_cmp (nA) |
|---|---|---|---|---|---|---|
| tt | 0.385 | 0.432 | -0.0008 | 2.97 | 9.67 | 47.0 |
| ss_cold | 0.389 | 0.444 | -0.0012 | 3.53 | 9.14 | 41.7 |
| ff_hot | 0.389 | 0.421 | -0.0003 | 2.13 | 9.66 | 57.8 |
| ff_cold | 0.386 | 0.435 | -0.0003 | 2.57 | 10.87 | 50.9 |
| ss_hot | 0.386 | 0.430 | -0.0011 | 3.46 | 8.17 | 44.7 |

| 16 samples | tt | worst corner |
|---|---|---|
| sigma of x_centre | 0.0176 | 0.0197 (ss_cold) |
| sigma of x_pk | 0.0174 | 0.0199 (ss_cold) |
| sigma of x_static | 0.0170 | 0.0198 (ss_cold) |
| x_pk range | 0.411 to 0.472 | 0.387 to 0.456 (ff_hot) |

cmp_xpk, cmp_td and cmp_static hold at every corner. cmp_centre and cmp_xpk_spread miss by a factor of about 3.5, which is the mismatch of the 4.5 um2 loads. The power-down state is that of the first cut.

The crossings were run once with benches/crossings.toml (ss at 0 C and 1.08 V is ss_cold above).

| Crossing | x_static | x_pk | t_d (us) | f (kHz) | I_cmp (nA) |
|---|---|---|---|---|---|
| ff, 70 C, 1.08 V | 0.390 | 0.422 | 2.27 | 9.26 | 52.7 |
| sf, 27 C, 1.2 V | 0.388 | 0.434 | 3.07 | 9.35 | 46.8 |
| fs, 27 C, 1.2 V | 0.383 | 0.431 | 2.89 | 9.88 | 47.1 |
| tt, bcs passives | 0.385 | 0.436 | 2.92 | 10.16 | 47.2 |
| tt, wcs passives | 0.385 | 0.429 | 3.03 | 9.22 | 46.9 |

The window of cmp_static is the x_pk window of 0.42 to 0.46 less the overshoot x_pk - x_static of 0.032 (ff_hot) to 0.055 (ss_cold) in the table above. A threshold outside 0.365 to 0.428 cannot reach the x_pk window with any delay the block shows.

## Static-threshold structure in scratch

The scratch comparator kept the pair, the detectors, the latch and the buffers, took the tail and the reference from a local line of sg13_hv_pmos units fed by an nb stack, held the reference's drain with a copy of the pair device on vmid, and sank r I_T from each detector node with four-unit sg13_hv_nmos copies. The runs below are schematic scratch runs of the cmp testbench's circuit at tt unless named otherwise.

### The copies stay in triode below the threshold

Below its threshold a detector node rests at 0.04 V to 0.14 V, so the copies run in triode and hold the channel charge of their whole gate area. With four units of w=4u l=230u a copy carried 32.3 nA at a node voltage of 0.14 V while its diode carried 27.8 nA, against 28.0 nA for the same copy at 0.14 V in DC. A copy whose drain was ramped from 0.05 V to 0.3 V in 50 us carried 34.0 nA at 0.075 V, against 24.8 nA at 0.08 V in DC. The node can only reach the detector's switching point once the pair has also moved that charge, so x_pk came out at 0.63 with r = 11/16, and at 0.50 to 0.66 with copies of 80 um2 to 640 um2 units. A copy's area cannot be made large for matching unless its drain is held at a fixed voltage, for example by a clamp on each detector node that supplies the copy's shortfall. Such a clamp draws (2r - 1) I_T, about 15 nA.

### The shared diode sets the spread of x_pk

One diode unit fed with r I_T/4 mirrors into copies of four units, so the diode's error moves both thresholds. A DC Monte Carlo of the threshold chain alone (60 samples, tt, the pairs left out) gave these sigmas of x_pk.

| Local line units | Diode and copy unit | sigma of x_pk |
|---|---|---|
| sg13_lv_pmos 3u/100u | 5u/250u | 0.0061 |
| sg13_hv_pmos 4u/80u | 5u/250u | 0.0056 |
| sg13_hv_pmos 6u/120u | 5u/250u | 0.0048 |
| sg13_hv_pmos 6u/120u | 6u/300u | 0.0043 |

The copies alone contribute about 0.0014 to the centre. Reaching 0.006 for x_pk with the delay spread included takes diode units of about 1800 um2 and local-line units of about 700 um2.

### The gate lines settle for hundreds of microseconds

Each line settles with C n U_T / I. Nine units of 1800 um2 give about 36 pF on the diode line (2.2 fF/um2 measured), and at 7 nA and 68 mV the time constant is about 350 us. With the diode fed at r I_T/4, x_pk was still 0.85 at 1.8 ms. Feeding a four-unit diode with r I_T shortens the time constant to about 40 us, but it adds about 20 nA.

### Devices to avoid on precision nodes

- A 300 um2 sg13_lv_pmos passes 0.16 nA of gate current at a V_SG of 0.45 V, 1.6% of Iu, so the local line took sg13_hv_pmos units.
- An sg13_lv_nmos of w=0.3u l=1u leaks 2.6 nA at ff_hot with its gate at vss (0.14 nA at l=0.13u), so every switch and pull-down on the detector nodes and the diode line must be sg13_hv_nmos (0.14 pA).
- With long sg13_lv_pmos units on the local line, the power-down operating point of the whole cmp testbench failed at tt.

A static-threshold comparator that meets the delay, settling and spread targets therefore needs about 95 nA (tail 40, reference 28, clamps 15, local line and detectors 12). That is 35 nA over its budget of 60 nA in doc/architecture.md, section "Current budget", and beyond the 34 nA that remain of the 0.6 uW limit, so the structure needs another trade before it is built.
