# Mismatch rows missed

The 16 fixed-seed mismatch samples at tt, run by signoff in .ci/run on commit
5939139 (schematic), gave a THD of -39.3 dBc to -23.3 dBc, with 7 samples above
the specification's -28 dBc, and a peak output current of 28.8 nA to 81.9 nA,
with 8 samples outside 30 nA to 50 nA. The nominal runs at every corner meet
both rows.

No fix has been tried yet, so no attempt is recorded against these rows. The
runs did not separate the causes. The candidates, from the sizes, are the
comparator's threshold centre against the gain-cell zero (its load units are
4.5 um2, where the offset budget assumed sinks of 2000 um2), the translinear
devices, and the subtraction of 2 Iu at the output inputs, whose remainder of
2 nA to 8 nA carries every sink and source mismatch into the output's gain.
A run that turns on mismatch block by block is the next step.
