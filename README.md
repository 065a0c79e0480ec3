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
simulates extracted. A small control logic, sine_ctrl, counts the phase
periods and raises ready three whole periods after bias-ready; it is routed
through the kit's stock OpenROAD flow and acts as transistors in the
whole-circuit runs.

doc/datasheet.md is the datasheet, written for an integrator, with the
electrical characteristics and the typical curves. doc/ctrl.md describes the
control logic and doc/model.md the Verilog-A model of the whole source.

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

doc/architecture.md describes the design, its budgets and what was changed
after the review of the first cut. doc/shaper.md covers the shaper,
doc/design_review.rst the reviews, and doc/notes/ each design failure met so
far with its cause and fix.

## Results

<!-- results begin: written by scripts/results.tcl, do not edit by hand -->

The tables below are copied by scripts/results.tcl from the sign-off run .ci/run on a clean clone of commit b2a984c, 2026-12-25.

### Whole circuit (signoff/rutsine.toml, SIGNOFF OPEN)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD of the output current, extracted core, every corner | at most -28 | -32.719 | dBc | ss_cold | -36.329 | -32.719 | met on the schematic |
| THD of the output current over 16 fixed-seed mismatch samples | at most -28 | -23.407 | dBc | tt sample 8 | -37.736 | -23.407 | missed on the schematic |
| THD stretch goal, every corner | at most -34 | -32.719 | dBc | ss_cold | -36.329 | -32.719 | missed on the schematic (stretch) |
| Output frequency, untrimmed, every corner | at least 7.5, at most 12.5 | 8.077 | kHz | ss_hot | 8.077 | 10.752 | met on the schematic |
| Peak output current into the electrode load, untrimmed, every corner | at least 30, at most 50 | 34.436 | nA | ff_hot | 34.436 | 40.171 | met on the schematic |
| Peak output current over 16 fixed-seed mismatch samples | at least 30, at most 50 | 34.461 | nA | tt sample 5 | 34.461 | 43.767 | met on the schematic |
| Enable to within 5% of the final amplitude, every corner | at most 300 | 243.3 | us | ss_cold | 182.9 | 243.3 | met on the schematic |
| Supply power while running, with the 10 nA reference counted at vdd | at most 0.6 | 0.52615 | uW | tt | 0.52615 | 0.52615 | met on the schematic |
| Supply current with enable low, every corner | at most 10 | 8.4958 | nA | ff_hot | 0.17669 | 8.4958 | met on the schematic |
| Whole output periods between 300 us and 1.1 ms after enable, typical corner | at least 5 | 6 |  | tt | 6 | 6 | met on the schematic |
| Whole output periods between 300 us and 1.1 ms after enable, every corner | at least 5 | 6 |  | tt | 6 | 8 | met on the schematic |
| Phase margin of each back-gate well loop over the input swing, every corner | at least 45 | 51.832 | deg | ff_hot | 51.832 | 54.357 | met on the schematic |
| Supply ramp with enable high to within 5% of the final amplitude, every corner | at most 300 | 422 | us | ss_cold | 266 | 422 | missed on the schematic |
| Verilog-A model amplitude against the transistors at the same corner | at most 5 | 1.7314 | % | ss_cold | 0.50935 | 1.7314 | met on the schematic |
| Failed checks in the control logic's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in the Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed control logic, slow and fast corners | at least 0 | 49999 | ns | tt | 49999 | 49999 | met |
| Worst hold slack of the routed control logic, slow and fast corners | at least 0 | 0.119 | ns | tt | 0.119 | 0.119 | met |
| Routing, DRC and antenna violations of the routed control logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Rising phase edges from bias-ready to ready, routed logic on transistors | at least 4, at most 4 | 4 |  | tt | 4 | 4 | met on the schematic |
| Highest ready from enable to bias-ready, over vdd | at most 0.1 | 2.2188e-06 |  | ff_hot | 3.2429e-08 | 2.2188e-06 | met on the schematic |
| Lowest ready from its rising edge to power-down, over vdd | at least 0.9 | 0.99991 |  | ff_hot | 0.99991 | 1 | met on the schematic |
| Highest ready while en is low, over vdd | at most 0.1 | 8.2329e-07 |  | ff_hot | 4.9071e-08 | 8.2329e-07 | met on the schematic |
| Rising phase edges from bias-ready to ready after a supply ramp with en high | at least 4, at most 4 | 4 |  | tt | 4 | 4 | met on the schematic |
| Highest ready during and after a supply ramp until bias-ready, over vdd | at most 0.1 | 3.9081e-06 |  | tt | 1.4315e-06 | 3.9081e-06 | met on the schematic |
| Rising phase edges from the new bias-ready to ready after en is dropped for 40 us | at least 4, at most 4 | 4 |  | tt | 4 | 4 | met on the schematic |
| Highest ready from the second enable to its bias-ready, over vdd | at most 0.1 | 2.2207e-06 |  | ff_hot | 3.1654e-08 | 2.2207e-06 | met on the schematic |
| Highest ready while en is dropped for 40 us, over vdd | at most 0.1 | 0.0090274 |  | ss_cold | 0.0033293 | 0.0090274 | met on the schematic |
| Enable to bias-ready, with the lines loaded | at most 100 | 159.23 | us | ss_cold | 45.733 | 159.23 | missed on the schematic |
| Output stage current gain into the electrode load | at least 6.4, at most 7.2 | 6.9728 |  | ss_cold | 6.8072 | 6.9728 | met on the schematic |
| Spread of the output stage's gain over 16 fixed-seed mismatch samples | at most 0.02 | 0.011785 |  | tt, sigma/mean of 16 samples | 0.011785 | 0.011785 | met on the schematic |
| H2 of the output stage for a 10 kHz drive of 3 nA peak; -40 dBc added in power moves a THD of -34 dBc, the stretch goal, by 1 dB | at most -40 | -47.524 | dBc | ff_hot | -53.147 | -47.524 | met on the schematic |
| Gain-cell x at the triangle's turning points, delay included | at least 0.42, at most 0.46 | 0.42061 |  | ff_hot | 0.42061 | 0.44374 | met on the schematic |
| Comparator delay from the static threshold to the up or dn edge | at most 6 | 3.5288 | us | ss_cold | 2.1296 | 3.5288 | met on the schematic |
| Static threshold in the gain cell's x from a DC sweep of vtri about vmid; the x_pk window of 0.42 to 0.46 less the delay overshoot of 0.032 to 0.055 measured at the five corners | at least 0.365, at most 0.428 | 0.38467 |  | tt | 0.38467 | 0.38889 | met on the schematic |
| Spread of the turning points' midpoint in x over 16 fixed-seed samples | at most 0.005 | 0.017678 |  | tt, sigma of 16 samples | 0.017678 | 0.017678 | missed on the schematic |
| Spread of x_pk over 16 fixed-seed samples, for the frequency budget | at most 0.006 | 0.01746 |  | tt, sigma of 16 samples | 0.01746 | 0.01746 | missed on the schematic |
| Charge slope against discharge slope | at least 0.98, at most 1.02 | 1.0199 |  | ff_cold | 0.99024 | 1.0199 | met on the schematic |
| Change of the rising slope across the swing | at least -3, at most 3 | -1.9065 | % | ff_cold | -1.9065 | -0.44003 | met on the schematic |
| Change of the falling slope across the swing | at least -3, at most 3 | 0.73791 | % | tt | -0.28623 | 0.73791 | met on the schematic |
| Gain-cell x at the 10 kHz peak against its DC value, shaper as load | at least -1, at most 1 | 0.30197 | % | ff_cold | 0.16864 | 0.30197 | met on the schematic |
| Largest DC error of z against (x - x^3)/(1 + x^2) for \|x\| up to 0.5 | at most 0.03 | 0.039783 |  | ff_hot | 0.0063124 | 0.039783 | missed on the schematic |
| THD of the core's differential output for a 10 kHz triangle of x_pk 0.44 | at most -30 | -33.634 | dBc | ff_hot | -36.877 | -33.634 | met on the schematic |
| Highest well voltage above VS over the swing | at most 150 | 102.01 | mV | ff_cold | 80.543 | 102.01 | met on the schematic |
| Lowest well voltage against VS (source-well forward bias) over the swing | at least -100 | -78.42 | mV | ss_hot | -78.42 | -43.411 | met on the schematic |
| Least V_DS of the D5 and D6 sinks over the swing | at least 150 | 200.9 | mV | ss_cold | 200.9 | 740.8 | met on the schematic |
| Least V_SD of the gain-cell pair over the swing | at least 120 | 163.01 | mV | ff_hot | 163.01 | 363.4 | met on the schematic |
| Lowest unity-gain frequency of the well loops over the swing | at least 100 | 45.059 | kHz | ss_hot | 45.059 | 55.427 | missed on the schematic |
| Supply current of rutsine_bias while running | at most 48 | 50.84 | nA | tt | 50.84 | 50.84 | missed on the schematic (stretch) |
| Supply current of rutsine_osc while running | at most 10 | 9.5238 | nA | tt | 9.5238 | 9.5238 | met on the schematic (stretch) |
| Supply current of rutsine_cmp while running | at most 60 | 47.134 | nA | tt | 47.134 | 47.134 | met on the schematic (stretch) |
| Supply current of rutsine_core, gain cell and shaper while running | at most 250 | 245.83 | nA | tt | 245.83 | 245.83 | met on the schematic (stretch) |
| Supply current of rutsine_out while running | at most 80 | 73.754 | nA | tt | 73.754 | 73.754 | met on the schematic (stretch) |
| Frequency spread over 16 mismatch samples at tt, which keeps the corners and 3 sigma inside 25% | at most 0.023 | 0.048347 |  | tt, sigma/mean of 16 samples | 0.048347 | 0.048347 | missed on the schematic |
| Largest output excursion in the 100 us after enable, over the final peak | at most 2 | 0.56202 |  | ff_cold | 0.1807 | 0.56202 | met on the schematic |
| Largest output excursion after power-down, on a 0.2 us grid, over the final peak | at most 2 | 1.5008 |  | ss_hot | 0.61961 | 1.5008 | met on the schematic |
| Input offset of the core's zero over 16 mismatch samples at tt (gain pair, sinks and forcing sinks) | at most 0.5 | 0.64163 | mV | tt, sigma of 16 samples | 0.64163 | 0.64163 | missed on the schematic |
| Ripple of vmid over a period, which moves the gain cell's input slope | at most 1 | 6.36 | mV | tt | 6.0439 | 6.36 | missed on the schematic |
| Phase margin of the reference loop with 3 pF and with no capacitance on the iref pin | at least 45 | 13.268 | deg | ff_cold | 13.268 | 28.752 | missed on the schematic |
| Model frequency with the block figures of the corner, in the specification's frequency window | at least 7.5, at most 12.5 | 8.119 | kHz | ss_hot | 8.119 | 10.797 | met on the schematic |
| Model frequency against the transistors at the same corner | at least -2, at most 2 | 0.52194 | % | ss_hot | 0.41947 | 0.52194 | met on the schematic |
| Model THD less the transistors' at the same corner, which reads lower because the model leaves out the core's distortion at 10 kHz beyond one lag | at least -12, at most 0 | -9.3701 | dB | ss_hot | -9.3701 | -5.9545 | met on the schematic |
| ready after bias-ready in phase periods on transistors, the fourth rising edge when the first comes three quarters of a period after bias-ready | at least 3.7, at most 3.8 | 3.75 |  | ss_hot | 3.75 | 3.75 | met on the schematic |
| Supply current of the gated logic and its rail with enable low, the share of the ioff row beside the analog's 8.2 nA | at most 1.8 | 0.17352 | nA | ff_hot | 0.0001689 | 0.17352 | met on the schematic |
| Average supply current of the gated logic while phase runs at 10 kHz | at most 5 | 4.1376 | nA | tt | 4.1376 | 4.1376 | met on the schematic |
| Droop of the logic's rail at a phase edge | at most 150 | 87.277 | mV | ff_hot | 56.206 | 87.277 | met on the schematic |

### Drawn core alone (signoff/core.toml, SIGNOFF PASS)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD of the drawn core's differential output for a 10 kHz triangle of x_pk 0.44 | at most -30 | -33.634 | dBc | ff_hot | -35.786 | -33.634 | met |

<!-- results end -->

The Status column is signoff's, which says "on the schematic" for every row
of a configuration of kind models. Every bench that instantiates rutsine_core
(sine, startup, powerdown, currents, loop, shaper and model) simulates the
core extracted from its layout and the other blocks from their schematics,
and the sine, startup, powerdown and model benches also run the control logic
as its routed netlist. The block benches bias,
bias_loop, osc, cmp, gain and out simulate their block from its schematic.
The model rows compare the Verilog-A model with that whole circuit. The
datasheet's From column labels each figure this way.

signoff/pending lists every row that is not met and every part that is not
built yet, each with its reason. `make pending` prints it.

## Running it

You need the machine's ngspice, Magic, the IHP SG13G2 kit under $PDK_ROOT,
Icarus Verilog, Yosys, OpenROAD with the stock flow in $FLOW_HOME, OpenVAF, a
Python with the klayout and matplotlib modules (`$PYTHON_EXE`) and the
`signoff` command, which is the project's sign-off tool. Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
stands in signoff/pending.

```
make setup          # Tcl packages and matplotlib
make gds            # draw rutsine_core into build/gds/rutsine_core.gds
make ctrl           # route sine_ctrl and write build/ctrl/sine_ctrl.spice
make model          # compile model/rutsine.va into build/model/rutsine.osdi
make rules          # the project's own check of LU.b and the wide-metal rules
make test           # tests of the measurement and rule-check scripts
make sine           # the whole-circuit sine bench at tt, with its figures
make signoff        # signoff run signoff/rutsine.toml
make model-sweep    # the model over supply and temperature, outside CI
make datasheet RUN="..." MODEL_RUN="..."   # refill doc/datasheet.md and its curves
```

To run one deck alone at one corner, build the GDS once and then, for example,
`make bench BENCH=cmp CORNER=ss_cold`, which runs
`signoff sim signoff/rutsine.toml cmp --corner ss_cold`. Add `--samples 16` to
the signoff command for the fixed-seed mismatch samples, or `--schematic` to
simulate the core from its schematic. `signoff run signoff/core.toml` checks
the drawn core alone (DRC, LVS, extraction and its 10 kHz THD), and
`make -j6 crossings` runs the block benches once at the corner crossings outside
CI. The whole-circuit benches need `make ctrl` and `make model` first (the
Makefile's bench and sine targets build them). After a sign-off run, `tclsh scripts/results.tcl README.md build "RUN"`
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
| ready | output | high from the fourth rising phase edge after bias-ready (three whole periods) until en falls, driven from vdd and low in power-down; 10 fF load in the benches |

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
| rutsine_ctrl_rail | spice/ctrl.spice | thick-oxide header that gates the logic's rail with en, 1.35 pF MIM rail capacitor, ready driven low in power-down |
| sine_ctrl | rtl/sine_ctrl.sv, flow/ctrl.tcl | four-stage count clocked by phase and cleared by bias-ready, routed by the stock flow; build/ctrl/sine_ctrl.spice is its routed netlist with the kit's cells as transistors |
| rutsine | spice/rutsine.spice | top level |

## Benches

Every bench takes its reference source (a kit PMOS mirror with 3 pF on the
pin), its enable driver (1 kohm, 100 ns edges) and the electrode load from
benches/lib/fixture.sp, and reaches every corner of signoff/rutsine.toml.

| Bench | Deck | Figures |
|---|---|---|
| sine | benches/sine.sp, post scripts/sine_figures.tcl and scripts/ready_figures.tcl | thd_dbc, h2_dbc, h3_dbc, freq_khz, amp_na, wake_us, power_uw, cycles, on_excursion, off_excursion, and ready_edges, ready_low, ready_high, ready_off of the ready pin |
| powerdown | benches/powerdown.sp | ioff_na (vdd and iref together, from a transient) |
| startup | benches/startup.sp, post scripts/startup_figures.tcl and scripts/ready_figures.tcl | start_us, the worst of a supply ramp with en high and en dropped at a triangle peak for 40 us, and the ready figures of each case |
| loop | benches/loop.sp | pm_deg and ugf_khz of both well loops at three points of the swing |
| bias_loop | benches/bias_loop.sp | pm_deg of the reference loop with 3 pF and with no pin capacitance |
| currents | benches/currents.sp | supply current of each block while running |
| core | benches/core.sp | the drawn core's 10 kHz THD, in signoff/core.toml |
| bias, osc, cmp, gain, shaper, out | benches/*.sp | the project's own block rows in signoff/rutsine.toml |
| model | benches/model.tcl, decks in benches/model/ | amp_error_pct, freq_error_pct, thd_diff_db and freq_khz of the Verilog-A model against the whole circuit on transistors at each corner |
| ctrl | benches/ctrl.sp | the routed logic on its gated rail: ready_periods, irun_na, ioff_na, droop_mv |
| ctrl_rtl | benches/ctrl_bench.tcl, benches/ctrl_cosim.sv | failures of the self-checking bench, sine_ctrl in Icarus around the model through d_cosim |
| ctrl_reset | benches/ctrl_reset.tcl, benches/ctrl_reset_tb.sv | unknown_outputs after reset, RTL and routed netlist in Icarus |
| ctrl_flow | flow/ctrl.tcl | setup_slack_ns, hold_slack_ns and violations of the stock flow's run |
