# Whole circuit stops at the logic's edges

With the routed logic and its rail placed in the top level, the sine bench
stopped with a timestep too small, always on the bench source's nodes
(xsrc.src or xsrc.set): at tt and ss_hot where bias-ready rises (142 us and
154 us), and at ss_cold on the enable edge (20.03 us). tt, ff_hot and
ff_cold ran through with a 10 um header and 2 pF on the rail, which shows
how marginal it was.

Runs of the stopped tt and ss_hot decks by hand, cut at 143 us to 165 us:

| Change | Result |
|---|---|
| none | stops at the bias-ready edge |
| logic's reset held low | runs through |
| logic on vdd with no header | runs through at tt, transient operating point fails at ss_cold |
| two inverters on vdd between rdy and the logic | stops at the same edge |
| a keeper on rdy for a faster edge | stops 0.5 us later |
| header 10 um or 40 um, 150 fF or 2 pF on the rail | stops at ss_hot |
| gmin=1e-15, maxord=2 or itl4=100 alone | stops |
| rshunt=1e12 | stops earlier |
| chgtol=1e-16 | runs through at tt, ss_cold and ss_hot, with the sine bench twice as slow |
| chgtol=1e-15 | runs through at tt, ss_cold and ss_hot |

Cause: the logic's nanosecond edges, where the flops leave reset and where
the rail comes up, fall at the same instant as slow analog moves of the
nA lines. At the default charge tolerance of 1e-14 C the step control takes
steps that Newton cannot close at abstol 1e-15. This is inferred from the
table, not traced inside ngspice.

Fix: the three decks that hold the logic (sine, startup and powerdown) set
`.option chgtol=1e-15`. The sine bench then ran at the five corners with
the analog figures within 0.05 dB and 0.1% of the runs without the logic
(`signoff sim signoff/rutsine.toml sine --corner C --samples 0`, extracted
core, logic as routed transistors), and ready rose on the fourth phase edge
after bias-ready at each corner.
