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

## Time-outs on a slower machine

The clean-clone `.ci/run` of commit 390e7db took 80 minutes on a machine of
the same kind (8 cores). Read from the file times of its run folders, the
21 sine runs took 468 s to 591 s each, about twice the 270 s above, against a
time-out of 10 minutes. The startup runs took 690 s to 784 s, and the one at
ff_cold had not finished its second case when its time-out of 15 minutes
stopped it, so the startup rows had no value at ff_cold and the run failed.
Nothing of the circuit or the benches had changed since the runs of
43 minutes.

Cause: the time-outs were set near the run times of a faster machine.

Fix: the time-outs guard against a simulation that hangs, and they judge no
figure, so they are now 20 minutes for the sine bench and 30 minutes for the
startup bench. A run that does not finish in them still fails.

The clean-clone run of commit ba76109 on the same machine then passed in
84 minutes. By the same file times its sine runs took 430 s to 606 s and its
startup run at ff_cold 967 s, both beyond the former time-outs.
