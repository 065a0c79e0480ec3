# Model sweep over supply and temperature

`make -j2 -k model-sweep` characterises the blocks and runs the model alone at tt (typical passives) at ten points: supply from 1.08 V to 1.32 V in 60 mV steps at 27 C, and temperature at 0 C, 17.5 C, 35 C, 52.5 C and 70 C at 1.2 V. Each point is one `signoff sim benches/model_sweep.toml model_sweep --corner sweep_NAME` run, so its header and netlist are signoff's, with the core extracted and the other blocks from their schematics. benches/model/sweep.tcl gathers the points into build/model/sweep.csv. The transistors are not run at these points, so the figures are the model's.

## Results

| vdd (V) | Temperature (C) | Frequency (kHz) | Peak (nA) | THD (dBc) | c_t (pF) | i_rise (nA) | x_hi | i_u (nA) | t_ready (us) |
|---|---|---|---|---|---|---|---|---|---|
| 1.08 | 27 | 9.371 | 37.77 | -42.7 | 3.79 | 4.50 | 0.439 | 10.11 | 125 |
| 1.14 | 27 | 9.493 | 38.00 | -42.7 | 3.80 | 4.57 | 0.439 | 10.19 | 122 |
| 1.20 | 27 | 9.609 | 38.23 | -42.8 | 3.80 | 4.63 | 0.438 | 10.26 | 120 |
| 1.26 | 27 | 9.718 | 38.44 | -42.8 | 3.81 | 4.69 | 0.438 | 10.34 | 118 |
| 1.32 | 27 | 9.823 | 38.65 | -42.8 | 3.81 | 4.75 | 0.438 | 10.41 | 117 |
| 1.20 | 0 | 10.067 | 37.63 | -41.4 | 3.83 | 4.52 | 0.443 | 10.03 | 130 |
| 1.20 | 17.5 | failed | | | | | | | |
| 1.20 | 35 | 9.484 | 38.40 | -43.1 | 3.80 | 4.67 | 0.437 | 10.34 | 118 |
| 1.20 | 52.5 | 9.226 | 38.54 | -44.0 | 3.78 | 4.74 | 0.434 | 10.44 | 114 |
| 1.20 | 70 | 8.987 | 38.43 | -44.6 | 3.77 | 4.82 | 0.432 | 10.50 | 110 |

The frequency rises by 4.8% from 1.08 V to 1.32 V, because the charge current follows the supply through the bias mirrors (+5.6%) while the thresholds stay within 0.001 in x. It falls by 10.7% from 0 C to 70 C: v_s rises with U_T from 61.0 mV to 76.6 mV while the charge current rises by only 6.6%. The peak current stays within 37.6 nA to 38.7 nA over both lines.

## Failures

The point at 17.5 C failed. In its loop deck the DC sweep for the static threshold needed source stepping twice, and the transient from power-down that followed never asserted bias-ready within 520 us, so t_ready and every turning point of the loop were missing and the bench stopped. It was not rerun at a nearby temperature. build/model/sweep.csv holds the other nine points, written by `tclsh benches/model/sweep.tcl build/model/sweep.csv model_sweep` over their run folders, and `make model-sweep` stays failed until the point runs.

At 1.32 V the same DC sweep gave a static threshold of 0.340 against 0.385 to 0.389 at the other supplies, and with it a delay of 5.4 us. Neither figure sets the model, whose thresholds come from the turning points of the transient, but both are wrong at that point.
