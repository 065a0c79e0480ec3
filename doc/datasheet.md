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
drawn core, rutsine_core. The control logic sine_ctrl is to count phase
periods and assert ready three whole periods after bias-ready. It is not built
yet, so this revision has no ready pin.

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
| ready | output | asserted three whole phase periods after bias-ready, low while en is low (the control logic is not built yet) |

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

Every figure below comes from the sign-off run .ci/run on a clean clone of commit 3e6bb93, 2026-12-24. Min and max are taken over the corners tt, ss_cold, ff_hot, ff_cold, ss_hot, and typ is tt. In the From column, extracted core means transistors with rutsine_core extracted from its layout and the other blocks from their schematics, schematic means the block alone from its schematic, model means the Verilog-A model, and RTL and routed logic mean the control logic.

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 70 | C |

| Parameter | Min | Typ | Max | Unit | Limit | From | Status |
|---|---|---|---|---|---|---|---|
| Output frequency | 8.078 | 9.566 | 10.75 | kHz | at least 7.5, at most 12.5 | sine bench, extracted core | met |
| Peak output current | 34.43 | 38.54 | 40.17 | nA | at least 30, at most 50 | sine bench, extracted core | met |
| THD of the output current | -36.33 | -35.53 | -32.72 | dBc | at most -28 (stretch at most -34) | sine bench, extracted core | met, stretch missed |
| H2 of the output current | -47.37 | -44.82 | -39.95 | dBc | none | sine bench, extracted core | no limit |
| H3 of the output current | -39.61 | -36.36 | -34.15 | dBc | none | sine bench, extracted core | no limit |
| Wake-up, en to within 5% of the final amplitude | 182.9 | 212.3 | 243.3 | us | at most 300 | sine bench, extracted core | met |
| Start-up, supply ramp with en high to within 5% | not measured | not measured | not measured | us | at most 300 | startup bench, extracted core | not measured |
| Supply power, 10 nA reference counted at vdd | 0.4354 | 0.5227 | 0.6173 | uW | at most 0.6 at tt | sine bench, extracted core | met |
| Supply current with en low | 0.1746 | 0.5844 | 8.153 | nA | at most 10 | powerdown bench, extracted core | met |
| Output excursion in the 100 us after en rises, over the final peak | 0.1813 | 0.3279 | 0.5606 |  | at most 2 | sine bench, extracted core | met |
| Output excursion after en falls, over the final peak | 0.6045 | 0.6045 | 1.432 |  | at most 2 | sine bench, extracted core | met |
| Reference loop phase margin, 0 pF and 3 pF on iref | 13.27 | 16.47 | 28.75 | deg | at least 45 | bias_loop bench, schematic | missed |
| Model amplitude against the transistors | not measured | not measured | not measured | % | at most 5 | model bench, model | not measured |
| Failed checks of the control logic's bench | not measured | not measured | not measured |  | at most 0 | ctrl_rtl bench, RTL | not measured |
| Unknown outputs after reset | not measured | not measured | not measured |  | at most 0 | ctrl_reset bench, RTL | not measured |
| Setup slack of the routed logic, slow and fast | not measured | not measured | not measured | ns | at least 0 | ctrl_flow bench, routed logic | not measured |
| Hold slack of the routed logic, slow and fast | not measured | not measured | not measured | ns | at least 0 | ctrl_flow bench, routed logic | not measured |
| Routing, DRC and antenna violations of the logic | not measured | not measured | not measured |  | at most 0 | ctrl_flow bench, routed logic | not measured |

Over 16 fixed-seed mismatch samples at tt:

| Parameter | Min | Mean | Max | Sigma | Unit | Limit | From | Status |
|---|---|---|---|---|---|---|---|---|
| Output frequency | 8.444 | 9.53 | 10.3 | 0.4607 | kHz | sigma/mean at most 0.023 | sine bench, extracted core | missed |
| Peak output current | 34.46 | 38.18 | 43.76 | 2.621 | nA | at least 30, at most 50 | sine bench, extracted core | met |
| THD of the output current | -37.74 | -31.39 | -23.41 | 3.573 | dBc | at most -28 | sine bench, extracted core | missed |
| H2 of the output current | -49.07 | -34.74 | -23.71 | 6.421 | dBc | none | sine bench, extracted core | no limit |
| H3 of the output current | -42.48 | -36.52 | -30.13 | 3.258 | dBc | none | sine bench, extracted core | no limit |
| Wake-up, en to within 5% of the final amplitude | 189.3 | 211.5 | 237.9 | 11.38 | us | none | sine bench, extracted core | no limit |
| Supply power, 10 nA reference counted at vdd | 0.4882 | 0.5247 | 0.5771 | 0.02625 | uW | none | sine bench, extracted core | no limit |
| Output excursion in the 100 us after en rises, over the final peak | 0.2615 | 0.3513 | 0.5452 | 0.07833 |  | none | sine bench, extracted core | no limit |
| Output excursion after en falls, over the final peak | 0.2233 | 0.5236 | 0.846 | 0.144 |  | none | sine bench, extracted core | no limit |

<!-- characteristics end -->

The supply power is held to its limit at tt only, and the other corners are
printed for your budget. The excursions are the largest output current in the
window, divided by the final peak. The mismatch samples are fixed-seed draws
of the kit's mismatch model at tt, the same in every run.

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
temperature (at 1.2 V) come from the Verilog-A model at tt, because a
transistor sweep is too long for CI. They are written to
doc/datasheet/model_supply.png and doc/datasheet/model_temperature.png by
`make datasheet` once the model sweep exists, and this revision does not
contain them.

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

In the sign-off run .ci/run on a clean clone of commit 3e6bb93, 2026-12-24, these figures of the table are missed or not measured.

| Parameter | Over | Status | Report of the run |
|---|---|---|---|
| THD of the output current | corners | met, stretch missed | -32.721 dBc (at most -34) at ss_cold; 5 values from -36.332 to -32.721, 1 outside |
| Start-up, supply ramp with en high to within 5% | corners | not measured | 1 of 5 runs gave no value: at ff_cold, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.00047013, timestep = 2.5e-19: trouble with node "xsrc.src", tran simulation(s) aborted and 1 more; see build/signoff/rutsine/spec/startup/ff_cold/run.log |
| Reference loop phase margin, 0 pF and 3 pF on iref | corners | missed | 13.2684 deg (at least 45) at ff_cold; 5 values from 13.268 to 28.752, 5 outside |
| Model amplitude against the transistors | corners | not measured | there is no [[bench]] named model yet |
| Failed checks of the control logic's bench | corners | not measured | there is no [[bench]] named ctrl_rtl yet |
| Unknown outputs after reset | corners | not measured | there is no [[bench]] named ctrl_reset yet |
| Setup slack of the routed logic, slow and fast | corners | not measured | there is no [[bench]] named ctrl_flow yet |
| Hold slack of the routed logic, slow and fast | corners | not measured | there is no [[bench]] named ctrl_flow yet |
| Routing, DRC and antenna violations of the logic | corners | not measured | there is no [[bench]] named ctrl_flow yet |
| Output frequency | samples | missed | 0.04834531 (at most 0.023) at tt, sigma/mean of 16 samples |
| THD of the output current | samples | missed | -23.4074 dBc (at most -28) at tt sample 8; 16 values from -37.738 to -23.407, 2 outside |

<!-- misses end -->
