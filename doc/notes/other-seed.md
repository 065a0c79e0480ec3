# Another draw of the mismatch samples

The sine bench was run once outside CI with another draw of 16 mismatch samples at tt, to see whether the fixed seed of the CI rows is a lucky or an unlucky one. Command, from the project's root with the core's GDS built:

    signoff sim signoff/rutsine.toml sine --corner tt --samples 16 --seed 2 -j 7

It ran on the blocks of the tree as committed with this note (first-cut comparator, class-A output, extracted core, schematic for the other blocks), with the bench source's setting filter at 1 pF; the fixture has since gone back to 100 pF in every bench but the startup bench. The figures are sine_figures' for each sample.

| Sample | THD (dBc) | H2 (dBc) | H3 (dBc) | Peak (nA) | Frequency (kHz) | Wake-up (us) |
|---|---|---|---|---|---|---|
| 20001 | -33.4 | -41.4 | -34.3 | 38.8 | 9.06 | 226.7 |
| 20002 | -37.9 | -49.4 | -38.8 | 37.9 | 9.54 | 214.3 |
| 20003 | -32.2 | -36.6 | -34.2 | 42.6 | 9.55 | 207.5 |
| 20004 | -24.5 | -24.8 | -36.8 | 37.7 | 9.16 | 215.3 |
| 20005 | -34.0 | -40.1 | -35.5 | 34.6 | 8.80 | 234.7 |
| 20006 | -35.4 | -39.0 | -38.4 | 37.3 | 9.97 | 200.9 |
| 20007 | -28.6 | -29.3 | -37.6 | 39.8 | 9.72 | 212.1 |
| 20008 | -33.3 | -35.0 | -38.9 | 36.9 | 9.55 | 232.5 |
| 20009 | -31.5 | -33.6 | -35.9 | 40.6 | 10.29 | 199.9 |
| 20010 | -28.6 | -29.7 | -35.3 | 39.4 | 9.29 | 213.9 |
| 20011 | -35.3 | -48.6 | -35.8 | 38.3 | 9.54 | 210.7 |
| 20012 | -31.2 | -32.7 | -37.0 | 38.5 | 9.65 | 205.5 |
| 20013 | -31.8 | -36.0 | -34.1 | 41.4 | 9.94 | 199.3 |
| 20014 | -36.4 | -37.7 | -45.2 | 37.7 | 10.21 | 208.1 |
| 20015 | -31.9 | -46.1 | -32.1 | 39.8 | 9.08 | 210.1 |
| 20016 | -28.2 | -28.9 | -37.3 | 40.5 | 9.49 | 214.9 |

One sample misses the THD row (20004, -24.5 dBc, against -28 dBc), where the CI's seed has two (-23.4 dBc and -26.5 dBc). Again H2 leads in it and in the samples near the limit, the x offset between the comparator's threshold centre and the shaper's zero. The peak current stays within 34.6 nA to 42.6 nA (30 nA to 50 nA), and the wake-up within 199 us to 235 us. The frequency spreads by 4.4% sigma over mean (freq_spread allows 2.3%), against 4.8% with the CI's seed. Both draws give the same picture: thd_mismatch and freq_spread are missed on the comparator's spread, and amp_mismatch is met.
