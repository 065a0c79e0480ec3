# rutsine datasheet

rutsine is a 10 kHz sine-current excitation source for a wearable bioimpedance
front end on IHP SG13G2. It is designed to drive a sine of 40 nA peak into two
body electrodes from a 1.2 V supply, and to wake within a few periods of
enable, so that the chip can measure in short bursts. Every current is a ratio
of the 10 nA reference that you feed into iref, and nothing is trimmed. The
table below gives what the transistors reach against the specification's
limits.

A relaxation oscillator ramps a 2 pF cap_cmim between two thresholds set by a
current-ratioed comparator. A weak-inversion PMOS pair turns the triangle into
a differential current x, a back-gate translinear loop in two n-wells maps it
to z = (x - x^3)/(1 + x^2), and a class-A output stage with a current gain of 7
pushes and pulls the sine into iout. The gain cell and the shaper form the
drawn core, rutsine_core. The control logic sine_ctrl counts phase periods
and asserts ready three whole periods after the first phase edge that
follows bias-ready, so that you can start a measurement on a settled sine.
It runs on a rail that en switches off, and ready is held low in power-down.

```
            +--------------------------------------------------------------+
 iref ----->| bias: nb and pb lines with follower boosts, settled-reference |
 en ------->|       bias-ready, vmid, park, en gating                      |
            +----+-----------------+-----------------+---------------------+
                 |                 |                 | rdy
            +----v-----+   up/dn  +v-------------+   |
            | osc      |<---------| cmp          |---+------------+--------> phase
            | 2 pF MIM |--------->| k-ratioed    |   |            |
            +----+-----+   vtri   | loads, one   |   |   +--------v-------+
                 | vtri, vmid     | per threshold|   +-->| sine_ctrl:     |
                 |                +--------------+   |   | ready counter  |---> ready
            +----v-------------------------------+   |   | on a rail      |
            | core (drawn): gain cell drains     |   |   | gated by en    |
            |   into D5, D6; shaper, wells A, B  |   |   +----------------+
            +----+-------------------------------+   |
                 | oa = Iu(2 + z), ob = Iu(2 - z)    |
            +----v-------------------------------+   |
            | out: 2 Iu taken off by a matched   |<--+
            |      line, push and pull x 7,      |-------------------------> iout
            |      clamped until rdy and a timer |
            +------------------------------------+
```

The core's layout is shown below. It is drawn in Magic from the kit's device
generators, with wells A and B split and placed A B B A around their
common-centroid devices.

![rutsine_core layout](core_layout.png)

## Pins

| Pin | Direction | Range and load |
|---|---|---|
| vdd | supply | 1.08 V to 1.32 V |
| vss | ground | return and substrate |
| iref | input | 10 nA sourced into the pin from vdd, up to 3 pF on the pin, disconnected while en is low |
| en | input | enable, active high, CMOS levels at vdd, driven through 1 kohm with 100 ns edges in the benches |
| iout | output | sine current into the electrode load below, which returns to 0.6 V, high impedance while en is low |
| phase | output | comparator state, full swing, high while the triangle rises, 5 fF load in the benches |
| ready | output | high from the fourth rising phase edge after bias-ready (three whole periods) until en falls, driven from vdd, low in power-down; 10 fF load in the benches |

## Operating conditions

You must keep vdd within 1.08 V to 1.32 V and the die within 0 C to 70 C. The
reference must be a 10 nA current source from vdd into iref (the benches use a
PMOS mirror of the kit through 1 kohm, with 3 pF on the pin). Note that the pin is part of the reference loop, whose phase margin
depends on the capacitance that you place on it. The table gives the margin
with no capacitance and with 3 pF.

The load is two electrodes, each 100 kohm in parallel with 20 nF, in series
through 500 ohm of tissue and returning to 0.6 V. iout is characterised into
this load only.

At enable the bias lines are charged, the timing capacitor is held at vmid and
the output is clamped until bias-ready is asserted and a settling timer has
run out.
The first threshold then comes a quarter period later, so the sine starts
near a zero crossing. When en falls every branch from vdd opens, iref is
disconnected and iout floats at the load's 0.6 V.

## Electrical characteristics

The tables below are written by scripts/datasheet.py from the sign-off run
named in their first line. Each figure is listed with the bench that measured
it and its netlist. The benches that instantiate rutsine_core (sine, startup,
powerdown, currents, loop and shaper) simulate the core extracted from its
layout, and the block benches (bias, bias_loop, osc, cmp, out and gain)
simulate their block from its schematic. A figure that the run did not produce
is printed as not measured.

<!-- characteristics begin: written by scripts/datasheet.py, do not edit by hand -->

Every figure below comes from the sign-off run .ci/run on a clean clone of commit b2a984c, 2026-12-25. Min and max are taken over the corners tt, ss_cold, ff_hot, ff_cold, ss_hot, and typ is tt. In the From column, extracted core means transistors with rutsine_core extracted from its layout, the control logic as its routed netlist and the other blocks from their schematics, schematic means the block alone from its schematic, model means the Verilog-A model, and RTL and routed logic mean the control logic.

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 70 | C |

| Parameter | Min | Typ | Max | Unit | Limit | From | Status |
|---|---|---|---|---|---|---|---|
| Output frequency | 8.077 | 9.566 | 10.75 | kHz | at least 7.5, at most 12.5 | sine bench, extracted core | met |
| Peak output current | 34.44 | 38.54 | 40.17 | nA | at least 30, at most 50 | sine bench, extracted core | met |
| THD of the output current | -36.33 | -35.53 | -32.72 | dBc | at most -28 (stretch at most -34) | sine bench, extracted core | met, stretch missed |
| H2 of the output current | -47.35 | -44.82 | -39.95 | dBc | none | sine bench, extracted core | no limit |
| H3 of the output current | -39.6 | -36.35 | -34.14 | dBc | none | sine bench, extracted core | no limit |
| Wake-up, en to within 5% of the final amplitude | 182.9 | 212.3 | 243.3 | us | at most 300 | sine bench, extracted core | met |
| Start-up, supply ramp with en high to within 5% | 266 | 312 | 422 | us | at most 300 | startup bench, extracted core | missed |
| Supply power, 10 nA reference counted at vdd | 0.4376 | 0.5262 | 0.7415 | uW | at most 0.6 at tt | sine bench, extracted core | met |
| Supply current with en low | 0.1767 | 0.607 | 8.496 | nA | at most 10 | powerdown bench, extracted core | met |
| Output excursion in the 100 us after en rises, over the final peak | 0.1807 | 0.3262 | 0.562 |  | at most 2 | sine bench, extracted core | met |
| Output excursion after en falls, on a 0.2 us grid, over the final peak | 0.6196 | 0.6196 | 1.501 |  | at most 2 | sine bench, extracted core | met |
| Reference loop phase margin, 0 pF and 3 pF on iref | 13.27 | 16.47 | 28.75 | deg | at least 45 | bias_loop bench, schematic | missed |
| ready, rising phase edges from bias-ready to ready | 4 | 4 | 4 |  | at least 4, at most 4 | sine bench, extracted core | met |
| Model amplitude against the transistors | 0.5093 | 0.8265 | 1.731 | % | at most 5 | model bench, model | met |
| Model frequency against the transistors | 0.4195 | 0.4506 | 0.5219 | % | at least -2, at most 2 | model bench, model | met |
| Failed checks of the control logic's bench | 0 | 0 | 0 |  | at most 0 | ctrl_rtl bench, RTL | met |
| Unknown outputs after reset | 0 | 0 | 0 |  | at most 0 | ctrl_reset bench, RTL | met |
| Setup slack of the routed logic, slow and fast | 5e4 | 5e4 | 5e4 | ns | at least 0 | ctrl_flow bench, routed logic | met |
| Hold slack of the routed logic, slow and fast | 0.119 | 0.119 | 0.119 | ns | at least 0 | ctrl_flow bench, routed logic | met |
| Routing, DRC and antenna violations of the logic | 0 | 0 | 0 |  | at most 0 | ctrl_flow bench, routed logic | met |

Over 16 fixed-seed mismatch samples at tt:

| Parameter | Min | Mean | Max | Sigma | Unit | Limit | From | Status |
|---|---|---|---|---|---|---|---|---|
| Output frequency | 8.443 | 9.529 | 10.3 | 0.4607 | kHz | sigma/mean at most 0.023 | sine bench, extracted core | missed |
| Peak output current | 34.46 | 38.18 | 43.77 | 2.622 | nA | at least 30, at most 50 | sine bench, extracted core | met |
| THD of the output current | -37.74 | -31.39 | -23.41 | 3.573 | dBc | at most -28 | sine bench, extracted core | missed |
| H2 of the output current | -49.07 | -34.74 | -23.71 | 6.42 | dBc | none | sine bench, extracted core | no limit |
| H3 of the output current | -42.47 | -36.52 | -30.12 | 3.257 | dBc | none | sine bench, extracted core | no limit |
| Wake-up, en to within 5% of the final amplitude | 189.3 | 211.5 | 237.9 | 11.38 | us | none | sine bench, extracted core | no limit |
| Supply power, 10 nA reference counted at vdd | 0.4941 | 0.5285 | 0.5769 | 0.02607 | uW | none | sine bench, extracted core | no limit |
| Output excursion in the 100 us after en rises, over the final peak | 0.26 | 0.3498 | 0.5435 | 0.07827 |  | none | sine bench, extracted core | no limit |
| Output excursion after en falls, on a 0.2 us grid, over the final peak | 0.2233 | 0.5366 | 0.8679 | 0.1481 |  | none | sine bench, extracted core | no limit |

<!-- characteristics end -->

The supply power is held to its limit at tt only, and the other corners are
printed for your budget. The excursions are the largest output current in the
window, divided by the final peak. They are read on the sine bench's 0.2 us
grid. As en falls, iout carries a kick of tens of nanoseconds that the grid
leaves out, and it exceeds twice the final peak at every corner. The mismatch
samples are fixed-seed draws of the kit's mismatch model at tt, the same in
every run.

## Typical curves

Each curve is plotted by scripts/datasheet.py from the same run as the table,
and each PNG names that run in its Description text chunk.

The output current at tt over three whole periods after it has settled, from
the sine bench with the extracted core:

![Output current at tt](datasheet/sine_tt.png)

Its spectrum, taken by a DFT over the whole periods from 500 us to power-down,
with the harmonics up to the tenth marked:

![Spectrum at tt](datasheet/spectrum_tt.png)

The wake-up at tt from the rising edge of en, with the 300 us limit and the 5%
band about the final positive and negative peaks:

![Wake-up at tt](datasheet/wake_tt.png)

The start-up at tt after a supply ramp from 0 V in 10 us with en tied high,
from the time vdd reaches 90% (startup bench with the extracted core). The
charging spike of the ramp is clipped and its range printed:

![Start-up after a supply ramp at tt](datasheet/startup_tt.png)

Frequency, peak current and THD against supply (at 27 C) and against
temperature (at 1.2 V) come from the Verilog-A model at tt, with its
parameters taken from block runs at each point, because a transistor sweep is
too long for CI. The model's frequency and amplitude agree with the
transistors within 0.6% and 2% at the five corners, but its THD reads 6 dB to
9.4 dB below theirs, so read the THD curves for their trend only. The point
at 1.2 V and 17.5 C did not run (signoff/pending), and each plot names the
run that made it.

![Model against supply](datasheet/model_supply.png)

![Model against temperature](datasheet/model_temperature.png)

## Running a deck and remaking the datasheet

You need the tools listed in the README. Build the drawn core once and then run
one deck at one corner, for example:

```
make gds
make bench BENCH=sine CORNER=ss_cold
signoff sim signoff/rutsine.toml sine --corner tt --samples 0 -j 1 --out build/one/sine_tt
```

Each run folder holds the generated deck (run.sp), the cells it simulated
(cells.spice) and the bench's log and records. Add `--samples 16` for the
fixed-seed mismatch samples.

To remake this datasheet, run the whole sign-off, the model sweep and then the
datasheet target, naming the runs that made the figures:

```
make signoff
make model-sweep
make datasheet RUN="make signoff on commit X" MODEL_RUN="make model-sweep on commit X"
```

`make datasheet` refills the table above from build/signoff, plots the
transistor curves into doc/datasheet/ and then the model curves from
build/model/sweep.csv. It stops with a message on a missing or garbled input,
so a curve is never drawn from an empty or cut-short record.

## What is not met yet

signoff/pending lists every row that is not met and every part that is not
built yet, each with its reason, and `make pending` prints it. The run behind
the table gives the following misses.

<!-- misses begin: written by scripts/datasheet.py, do not edit by hand -->

In the sign-off run .ci/run on a clean clone of commit b2a984c, 2026-12-25, these figures of the table are missed or not measured.

| Parameter | Over | Status | Report of the run |
|---|---|---|---|
| THD of the output current | corners | met, stretch missed | -32.7189 dBc (at most -34) at ss_cold; 5 values from -36.329 to -32.719, 1 outside |
| Start-up, supply ramp with en high to within 5% | corners | missed | 422 us (at most 300) at ss_cold; 5 values from 266 to 422, 3 outside |
| Reference loop phase margin, 0 pF and 3 pF on iref | corners | missed | 13.2684 deg (at least 45) at ff_cold; 5 values from 13.268 to 28.752, 5 outside |
| Output frequency | samples | missed | 0.04834663 (at most 0.023) at tt, sigma/mean of 16 samples |
| THD of the output current | samples | missed | -23.4071 dBc (at most -28) at tt sample 8; 16 values from -37.736 to -23.407, 2 outside |

<!-- misses end -->
