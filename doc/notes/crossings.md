# Block benches at the corner crossings

`make -j6 crossings` ran each block's short bench (bias, osc, cmp, gain, shaper, out, loop) once, with no mismatch samples, at the crossings of benches/crossings.toml: slow and cold at 1.08 V (ss_cold), fast and hot at 1.08 V with best-case passives (ff_hot_low), sf and fs at 1.2 V and 27 C, and typical with best-case and with worst-case passives (tt_bcs, tt_wcs). It ran on the working tree that was then committed unchanged in these files as d2a3dd7 (blocks, benches and fixture as run), whose bench source had a 1 pF setting filter; the core is the extracted layout and the other blocks are schematics. The figures are those printed by `signoff sim` into build/crossings/CORNER.txt.

| Row | ss_cold | ff_hot_low | sf | fs | tt_bcs | tt_wcs |
|---|---|---|---|---|---|---|
| loop_pm (deg) | 54.4 | 52.8 | 53.2 | 52.3 | 51.4 | 53.6 |
| loop_ugf (kHz), missed | 49.3 | 42.9 | 50.1 | 52.2 | 53.3 | 49.9 |
| bias_ready (us) | 159.2, missed | 55.7 | 79.9 | 94.1 | 69.1 | 84.5 |
| out_gain | 6.97 | 6.79 | 6.97 | 6.97 | 6.97 | 6.97 |
| out_h2 (dBc) | -47.8 | -47.7 | -53.2 | -52.5 | -50.5 | -50.3 |
| cmp_xpk | no value | 0.422 | 0.435 | 0.431 | 0.436 | 0.429 |
| cmp_td (us) | no value | 2.27 | 3.04 | 2.89 | 2.92 | 3.03 |
| cmp_static | no value | 0.390 | 0.388 | 0.383 | 0.385 | 0.385 |
| osc_slope | 1.014 | 1.000 | 1.015 | 1.004 | 1.007 | 1.008 |
| osc_rise_change (%) | -1.36 | -0.79 | -1.04 | -0.16 | -0.53 | -0.49 |
| osc_fall_change (%) | -0.30 | 0.72 | 0.24 | 0.85 | 0.83 | 0.55 |
| gain_x_10k (%) | 0.19 | 0.27 | 0.23 | 0.25 | 0.30 | 0.19 |
| shaper_z_err | 0.006 | 0.033, missed | 0.022 | 0.012 | 0.017 | 0.017 |
| shaper_thd_10k (dBc) | -34.6 | -33.2 | -35.3 | -36.2 | -35.8 | -35.4 |
| shaper_well_high (mV) | 80.5 | 103.9 | 95.8 | 87.0 | 89.7 | 89.3 |
| shaper_well_low (mV) | -64.9 | -56.8 | -56.7 | -67.8 | -64.1 | -63.9 |
| shaper_sink_vds (mV) | 201 | 507 | 511 | 397 | 450 | 450 |
| gain_pair_vsd (mV) | 363 | 157 | 242 | 309 | 278 | 279 |
| vmid_ripple (mV), missed | 6.0 | 6.1 | 6.2 | 6.4 | 6.7 | 6.0 |

## Failures

**cmp bench at ss_cold.** ngspice stopped with a timestep too small 2.4 ns into the transient, on the probe between the gain cell and the shaper, so the comparator gave no figures there. The same deck with the setting filter at 100 pF ran through and gave x_pk 0.444, t_d 3.53 us and a static threshold of 0.389 (`signoff sim signoff/rutsine.toml cmp --corner ss_cold --samples 0`, in a copy of the tree), and the fixture now keeps 100 pF in every bench but the startup bench (doc/notes/ngspice-timestep-at-edges.md).

**shaper_z_err at ff_hot_low.** 0.033 against 0.03, as at ff_hot (0.040). The error is mostly a gain error of z against x: its slope near x = 0 is 0.97 at ss_cold, 0.93 at tt and 0.85 at ff_hot. Two sweeps of the shaper bench on the fast process (`signoff sim signoff/rutsine.toml shaper --corner ff_hot --samples 0 --at vdd=1.08,1.2,1.32` and `--at temp=0,27,50`) separate supply and temperature:

| ff, at | 1.08 V, 70 C | 1.2 V, 70 C | 1.32 V, 70 C | 1.32 V, 0 C | 1.32 V, 27 C | 1.32 V, 50 C |
|---|---|---|---|---|---|---|
| z_err_max | 0.033 | 0.037 | 0.040 | 0.019 | 0.021 | 0.028 |
| D5/D6 sink V_DS (mV) | 507 | 624 | 741 | 659 | 688 | 716 |

The supply moves the sinks' V_DS by 234 mV and the error by 0.007, while temperature moves the error by 0.021 with 82 mV of V_DS. So the error rises mainly with temperature on the fast process, which points at leakage into the nA-level nodes of the loop rather than at the sinks' output conductance. It was not traced further, and the row stays open.

**bias_ready at ss_cold, loop_ugf and vmid_ripple everywhere.** The same misses as at the five corners; each is open on the pending list with its reason.

Every other row is met at every crossing, so no new row was needed.
