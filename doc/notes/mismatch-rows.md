# Mismatch rows missed

## First cut

The 16 fixed-seed mismatch samples at tt of the first cut (schematic) gave a THD of -39.3 dBc to -23.3 dBc, with 7 samples above the specification's -28 dBc, and a peak output current of 28.8 nA to 81.9 nA, with 8 samples outside 30 nA to 50 nA. The nominal runs at every corner met both rows. Split runs with mismatch on in one block at a time then gave the budget in doc/architecture.md, section "Mismatch budget".

## Attempts on thd_mismatch and amp_mismatch

1. Matched core scale units. The gain tail, the S23 tail and the sink-line feed became pairs of matched 92 um2 source units, and the D5 and D6 sinks and the forcing sinks of N1 and N4 stacks of 800 um2 and 180 um2. The whole run then gave -38.3 dBc to -23.5 dBc over the 16 samples, 3 outside, and the amplitude still spread with the first cut's output stage.
2. Class-A output stage (doc/notes/out-class-a.md), each path sized for a gain sigma of 2% or less, with a remainder of four times its 3-sigma offset. The out bench gives a gain spread of 1.2% to 1.5%, and amp_mismatch is met.
3. Comparator with one threshold ratio shared by both thresholds (doc/notes/cmp-shared-ratio.md). Its centre spread fell from 0.0176 to 0.0041 in x in the cmp bench, but it is not in the circuit, because the whole circuit's powered-down operating point did not converge with it and its wake-up missed 300 us at tt and ss_hot. No 16-sample sine run was made with it.

## Last whole run

`signoff run signoff/rutsine.toml` in the work tree after attempts 1 and 2, with the first-cut comparator and the extracted core (16 fixed-seed samples at tt, seed 1):

| Sample | THD (dBc) | H2 (dBc) | H3 (dBc) | Peak (nA) | Frequency (kHz) |
|---|---|---|---|---|---|
| 1 | -37.7 | -49.1 | -38.6 | 39.9 | 10.30 |
| 2 | -32.0 | -35.0 | -35.1 | 40.5 | 9.58 |
| 3 | -29.2 | -31.8 | -32.9 | 40.3 | 9.43 |
| 4 | -34.2 | -36.1 | -39.5 | 39.4 | 10.01 |
| 5 | -32.1 | -33.0 | -40.5 | 34.5 | 9.56 |
| 6 | -31.5 | -36.5 | -33.2 | 36.4 | 8.81 |
| 7 | -33.8 | -35.2 | -40.2 | 35.3 | 10.13 |
| 8 | -23.4 | -23.7 | -35.5 | 38.9 | 9.39 |
| 9 | -26.5 | -28.9 | -30.1 | 37.7 | 8.44 |
| 10 | -32.6 | -37.5 | -34.5 | 41.3 | 9.55 |
| 11 | -31.8 | -32.3 | -42.5 | 35.2 | 9.44 |
| 12 | -29.0 | -30.1 | -35.7 | 36.9 | 9.46 |
| 13 | -33.9 | -39.0 | -35.8 | 43.8 | 9.94 |
| 14 | -29.8 | -30.5 | -38.7 | 35.2 | 9.31 |
| 15 | -28.9 | -30.3 | -34.8 | 38.9 | 9.42 |
| 16 | -36.0 | -46.9 | -36.8 | 36.9 | 9.69 |

Two samples miss the THD row (8 and 9), and in both, and in most samples near the limit, H2 leads: the x offset between the comparator's threshold centre and the shaper's zero. The comparator's centre spread of 0.0176 in x is three times its budget, so it is the term to remove, which the shared-ratio comparator did in its own bench. The peak current now stays within 34.5 nA to 43.8 nA, and amp_mismatch is met. The frequency spreads by 4.8% (sigma over mean), which freq_spread holds to 2.3%; the first-cut comparator's x_pk spread of 0.0174 is the main term there too.

thd_mismatch and freq_spread stay open on the pending list, thd_mismatch after the three attempts above.
