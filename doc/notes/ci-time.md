# CI over its 30-minute aim

`.ci/run` on a clean clone took 21.5 minutes on 8 cores before the control
logic and the model, and 43 minutes after (commits 031a4f0, 2c87ebc and f2ad226).
Two additions account for most of it. The sine bench, run at five corners
and 16 mismatch samples, takes about 270 s a run instead of 153 s, because
the charge tolerance that the logic's edges need (doc/notes/ctrl-whole-circuit-timestep.md)
shortens the time steps everywhere. The model bench adds five runs of 3 to
5 minutes, each with a whole-circuit transient, and five more under the
planted fault fault_cmp_ratio_model.

Not fixed. A looser charge tolerance stopped the solver, and the locked
mismatch rows need the 16 sine samples. The row ci_time in signoff/pending
holds it open.
