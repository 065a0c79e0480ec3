# rutsine

rutsine is a 10 kHz sine-current excitation source for a wearable bioimpedance
front end on IHP SG13G2. It drives 40 nA peak into the body electrodes from
about half a microwatt, and it reaches its final amplitude within about 160 us
of enable, so that the chip can measure in short bursts. A relaxation oscillator ramps a
2 pF cap_cmim between two thresholds, a weak-inversion PMOS pair turns the
triangle into a differential current x, a back-gate translinear loop of
sg13_lv_pmos in two n-wells maps x to z = (x - x^3)/(1 + x^2), and cascoded
mirrors with a gain of 7 push and pull the sine into the electrodes. Every
current is a ratio of the chip's 10 nA reference, and nothing is trimmed.

```
            +------------------------------------------------------------+
 iref ----->| bias: Iu lines nb and pb, vmid, follower boosts, bias-ready  |
 en ------->|       and park, enable gating                               |
            +----+----------------+-----------------+---------------------+
                 |                |                 |
            +----v-----+   up/dn  +v----------+     |
            | osc      |<---------| cmp       |-----+---------------------> phase
            | 2 pF MIM |--------->| ratio k,  |     |
            +----+-----+   vtri   | latch     |     |
                 | vtri, vmid     +-----------+     |
            +----v-------------------------------+  |
            | core: gain cell drains into D5, D6 |  |
            |       shaper, wells A and B        |  |
            +----+-------------------------------+  |
                 | oa = Iu(2 + z), ob = Iu(2 - z)   |
            +----v-------------------------------+  |
            | out: 2 Iu taken off, push and pull |<-+
            |      with a gain of 7              |-----------------------> iout
            +------------------------------------+
```

## Results at the typical corner

The figures below come from one run of `signoff run signoff/rutsine.toml`,
made by .ci/run on a clean clone of commit ddb7cf1 (a run on 5939139 gave the
same figures). Every block was simulated
from its SPICE netlist (schematic), with estimated wire loads. The core is not
drawn yet, so no figure comes from an extracted layout. The corner columns give
the worst of tt, ss_cold, ff_hot, ff_cold and ss_hot.

| Figure | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| THD | at most -28 dBc | -40.3 dBc | -33.1 dBc (ss_cold) | met on the schematic |
| THD, 16 mismatch samples at tt | at most -28 dBc | | -23.3 dBc (sample 7) | missed |
| THD, stretch | at most -34 dBc | -40.3 dBc | -33.1 dBc (ss_cold) | missed at ss_cold |
| Frequency | 7.5 kHz to 12.5 kHz | 9.72 kHz | 7.98 kHz (ss_hot) to 11.45 kHz (ff_cold) | met on the schematic |
| Peak output current | 30 nA to 50 nA | 42.7 nA | 38.6 nA (ss_cold) to 45.4 nA (ff_cold) | met on the schematic |
| Peak output current, 16 mismatch samples at tt | 30 nA to 50 nA | | 28.8 nA to 81.9 nA | missed |
| Wake-up to 5% of the final amplitude | at most 300 us | 133 us | 161 us (ss_cold) | met on the schematic |
| Start-up from a supply ramp, and after a short power-down | at most 300 us | 165 us | 173 us (ss_cold) | met on the schematic |
| Supply power, reference counted at vdd | at most 0.6 uW | 0.527 uW | | met on the schematic |
| Power-down current, vdd and iref | at most 10 nA | 0.60 nA | 8.0 nA (ff_hot) | met on the schematic |
| Whole periods from 300 us to 1.1 ms after enable | at least 5 | 7 | 6 (ss_hot) | met on the schematic |
| Phase margin of the well loops | at least 45 degrees | 56.7 degrees | 53.2 degrees (ff_hot) | met on the schematic |

The Verilog-A model, the control logic and the drawn core are not built yet,
so their rows are not measured. The same run holds the project's own block
rows. signoff/pending lists every row that is not met, each with its reason, and
every part not built yet.

## Running it

You need the machine's ngspice, the IHP SG13G2 kit under $PDK_ROOT and the
`signoff` command, which is the project's sign-off tool. Set up the packages
that the scripts use, then run the whole-circuit sine bench at tt (it prints
its figures), then the tests of the measurement scripts:

```
make setup
make sine
make test
```

`make bench BENCH=cmp CORNER=ss_cold` runs one bench at one corner, and
`make signoff` runs the whole sign-off, `signoff run signoff/rutsine.toml`.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending, which
`make pending` prints.

## Blocks

| Block | File | Function |
|---|---|---|
| rutsine_bias | spice/bias.spice | iref switch and diode, nb and pb lines with follower boosts, vmid two PMOS V_SG below vdd, bias-ready and park, enable buffer |
| rutsine_osc | spice/osc.spice | 2 pF cap_cmim, one PMOS source that sets both slopes, cascoded discharge mirror, park switch |
| rutsine_cmp | spice/cmp.spice | PMOS pair of the gain cell's device, static loads in the ratio k = 11/5, starved detectors, NOR latch |
| rutsine_gain | spice/gain.spice | PMOS pair of 200 um2 a device with a 2 Iu tail, drains into D5 and D6 |
| rutsine_shaper | spice/shaper.spice | back-gate translinear loop M1 to M6 with duplicates M5' and M6', well followers, static 2 Iu sinks, VS rail |
| rutsine_core | spice/core.spice | gain cell and shaper, the cell to be drawn |
| rutsine_out | spice/out.spice | subtraction of 2 Iu, thick-oxide input diodes, cascoded push and pull with a gain of 7 |
| rutsine | spice/rutsine.spice | top level |

The shaper's operation and its measured slope factors are in doc/shaper.md.
The review of the plan is in doc/design_review.rst, and each design failure met
so far has a note in doc/notes/.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 V to 1.32 V |
| vss | ground | return and substrate |
| iref | input | 10 nA sourced into the pin, disconnected while en is low |
| en | input | enable, active high |
| iout | output | sine current into the electrode load, which returns to 0.6 V; high impedance while en is low |
| phase | output | comparator state, high while the triangle rises |

The ready output and its control logic are not built yet.

## Benches

| Bench | Deck | Figures |
|---|---|---|
| sine | benches/sine.sp, post scripts/sine_figures.tcl | thd_dbc, freq_khz, amp_na, wake_us, power_uw, cycles |
| powerdown | benches/powerdown.sp | ioff_na (vdd and iref together, from a transient) |
| startup | benches/startup.sp, post scripts/startup_figures.tcl | start_us, the worst of a supply ramp with en high and en dropped at a triangle peak for 40 us |
| loop | benches/loop.sp | pm_deg and ugf_khz of both well loops at three points of the swing |
| bias, osc, cmp, gain, shaper, out | benches/*.sp | the project's own block rows in signoff/rutsine.toml |

Every bench feeds iref from a kit PMOS mirror on its own supply, loads iout with
two electrodes of 100 kohm in parallel with 20 nF in series through 500 ohm,
returning to 0.6 V, and reaches every corner of signoff/rutsine.toml.
