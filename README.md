# rutsine

rutsine is a 10 kHz sine-current excitation source for a wearable bioimpedance
front end on IHP SG13G2. It drives 40 nA peak into the body electrodes from
about half a microwatt, and it wakes within a few periods of enable, so that
the chip can measure in short bursts. A relaxation oscillator ramps a 2 pF
cap_cmim between two thresholds, a weak-inversion PMOS pair turns the triangle
into a differential current x, a back-gate translinear loop of sg13_lv_pmos in
two n-wells maps x to z = (x - x^3)/(1 + x^2), and cascoded mirrors with a gain
of 7 push and pull the sine into the electrodes. Every current is a ratio of
the chip's 10 nA reference, and nothing is trimmed. The gain cell and the
shaper form the drawn core, rutsine_core, which every whole-circuit run
simulates extracted.

```
            +--------------------------------------------------------------+
 iref ----->| bias: nb and pb lines with follower boosts, settled-reference |
 en ------->|       bias-ready, vmid, park, en gating                      |
            +----+-----------------+-----------------+---------------------+
                 |                 |                 | rdy
            +----v-----+   up/dn  +v-------------+   |
            | osc      |<---------| cmp          |---+---------------------> phase
            | 2 pF MIM |--------->| k-ratioed    |   |
            +----+-----+   vtri   | loads, one   |   |
                 | vtri, vmid     | per threshold|   |
                 |                +--------------+   |
            +----v-------------------------------+   |
            | core (drawn): gain cell drains     |   |
            |   into D5, D6; shaper, wells A, B  |   |
            +----+-------------------------------+   |
                 | oa = Iu(2 + z), ob = Iu(2 - z)    |
            +----v-------------------------------+   |
            | out: 2 Iu taken off by a matched   |<--+
            |      line, push and pull x 7,      |-----------------------> iout
            |      clamped until rdy and a timer |
            +------------------------------------+
```

doc/architecture.md describes the design, its budgets and what was changed
after the review of the first cut. doc/shaper.md covers the shaper,
doc/design_review.rst the reviews, and doc/notes/ each design failure met so
far with its cause and fix.

## Results

<!-- results begin: written by scripts/results.tcl, do not edit by hand -->
<!-- results end -->

signoff/pending lists every row that is not met and every part that is not
built yet, each with its reason. `make pending` prints it.

## Running it

You need the machine's ngspice, Magic, the IHP SG13G2 kit under $PDK_ROOT, a
Python with the klayout module (`$PYTHON_EXE`) and the `signoff` command, which
is the project's sign-off tool. Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
stands in signoff/pending.

```
make setup          # Tcl packages
make gds            # draw rutsine_core into build/gds/rutsine_core.gds
make rules          # the project's own check of LU.b and the wide-metal rules
make test           # tests of the measurement and rule-check scripts
make sine           # the whole-circuit sine bench at tt, with its figures
make signoff        # signoff run signoff/rutsine.toml
```

To run one deck alone at one corner, build the GDS once and then, for example,
`make bench BENCH=cmp CORNER=ss_cold`, which runs
`signoff sim signoff/rutsine.toml cmp --corner ss_cold`. Add `--samples 16` to
the signoff command for the fixed-seed mismatch samples, or `--schematic` to
simulate the core from its schematic. `signoff run signoff/core.toml` checks
the drawn core alone (DRC, LVS, extraction and its 10 kHz THD), and
`make -j6 crossings` runs the block benches once at the corner crossings outside
CI. After a sign-off run, `tclsh scripts/results.tcl README.md build "RUN"`
copies its tables into the results above, where RUN names the run.

## Pins

| Pin | Direction | Range and load |
|---|---|---|
| vdd | supply | 1.08 V to 1.32 V |
| vss | ground | return and substrate |
| iref | input | 10 nA sourced into the pin, up to 3 pF on it; disconnected while en is low |
| en | input | enable, active high, CMOS levels, 1 kohm source in the benches |
| iout | output | sine current into two electrodes of 100 kohm in parallel with 20 nF in series through 500 ohm, returning to 0.6 V; high impedance while en is low |
| phase | output | comparator state, full swing, high while the triangle rises; 5 fF load in the benches |

The ready output and its control logic are not built yet.

## Blocks

| Block | File | Function |
|---|---|---|
| rutsine_bias | spice/bias.spice | iref switch, reference, nb and pb lines with follower boosts, vmid two PMOS V_SG below vdd, bias-ready from the settled reference, park, enable buffer |
| rutsine_osc | spice/osc.spice | 2 pF cap_cmim, one PMOS source that sets both slopes, cascoded discharge mirror, thick-oxide steering, park switch |
| rutsine_cmp | spice/cmp.spice | PMOS pair of the gain cell's device, diode loads and k = 2.2 ratioed loads for each threshold, two detectors, NOR latch |
| rutsine_gain | spice/gain.spice | PMOS pair of 200 um2 a device with a matched 2 Iu tail, drains into D5 and D6 |
| rutsine_shaper | spice/shaper.spice | back-gate translinear loop M1 to M6 with duplicates M5d and M6d, well followers, 800 um2 D5 and D6 sinks on a local line, VS rail |
| rutsine_core | spice/core.spice, layout/core.tcl | gain cell and shaper, drawn in Magic from the kit's generators |
| rutsine_out | spice/out.spice | class-A output stage with a gain of 7 into the electrode load, 2 Iu taken off by a matched line, clamped until bias-ready and a settling timer |
| rutsine | spice/rutsine.spice | top level |

## Benches

Every bench takes its reference source (a kit PMOS mirror with 3 pF on the
pin), its enable driver (1 kohm, 100 ns edges) and the electrode load from
benches/lib/fixture.sp, and reaches every corner of signoff/rutsine.toml.

| Bench | Deck | Figures |
|---|---|---|
| sine | benches/sine.sp, post scripts/sine_figures.tcl | thd_dbc, h2_dbc, h3_dbc, freq_khz, amp_na, wake_us, power_uw, cycles, on_excursion, off_excursion |
| powerdown | benches/powerdown.sp | ioff_na (vdd and iref together, from a transient) |
| startup | benches/startup.sp, post scripts/startup_figures.tcl | start_us, the worst of a supply ramp with en high and en dropped at a triangle peak for 40 us |
| loop | benches/loop.sp | pm_deg and ugf_khz of both well loops at three points of the swing |
| bias_loop | benches/bias_loop.sp | pm_deg of the reference loop with 3 pF and with no pin capacitance |
| currents | benches/currents.sp | supply current of each block while running |
| core | benches/core.sp | the drawn core's 10 kHz THD, in signoff/core.toml |
| bias, osc, cmp, gain, shaper, out | benches/*.sp | the project's own block rows in signoff/rutsine.toml |
