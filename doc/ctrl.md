# Control logic

The control logic raises the ready pin once the source has run three whole periods after bias-ready. It is a four-stage thermometer count clocked by the comparator's phase output, sine_ctrl in rtl/sine_ctrl.sv, and it runs on a rail of its own that a header switch cuts in power-down.

## Operation

bias-ready clears every stage while it is low (an asynchronous clear). When it rises, the comparator is still parked with phase high, so the first rising phase edge comes three quarters of a period later. Each rising edge shifts a one into the count, and ready is the fourth stage. ready therefore rises on the fourth rising edge after bias-ready, three whole periods after the first, which is about 3.75 periods after bias-ready. It stays high until bias-ready falls.

Only the first stage has a one on its input when the clear is released, so the first two stages also act as the release synchroniser of bias-ready. Every flop switches once per wake-up, and only the clock tree toggles at every edge once ready is high.

| Port | Direction | Description |
|---|---|---|
| phase | input | comparator state, the only clock (10 kHz) |
| bias_ready | input | bias-ready from the bias block (rdy), active high, clears the count while low |
| ready | output | high from the fourth rising phase edge after bias-ready until bias-ready falls |

## Power gating

spice/ctrl.spice holds rutsine_ctrl_rail, which is placed beside the routed logic.

| Port | Description |
|---|---|
| vdd, vss | chip supply |
| off | the bias block's off line, high in power-down |
| ready_logic | ready from sine_ctrl, on the gated rail |
| ready | the chip's ready pin, driven from vdd |
| vlogic | the logic's gated rail |

A thick-oxide PMOS header (2 um by 0.45 um) feeds vlogic from vdd while off is low. It leaks 11 pA at ff_hot with the full supply across it, against 180 pA for an sg13_lv_pmos of the same on-resistance. A 1.35 pF MIM capacitor on vlogic supplies each phase edge, because the stock decap cells leak and are left out of the fill. ready leaves through two NOR gates on vdd with off as one input. In power-down they drive ready low, and the floating ready_logic draws no crossover current because the off PMOS opens each pull-up stack. The two NMOS that off turns on in power-down are thick-oxide, because thin-oxide gates there drew 1.6 nA from off at ff_hot (doc/notes/ctrl-clamp-gate-leakage.md).

When en rises, vlogic comes up within tens of nanoseconds while bias-ready is still low, so the count is cleared before it can see a clock, which is the fix of case R2 in the design review.

## Flow

flow/ctrl.tcl takes sine_ctrl through the kit's stock OpenROAD flow on ihp-sg13g2 (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`) in a build folder, then times the routed design in its own OpenROAD session at each of the slow and fast corners. The constraints (flow/ctrl.sdc) take phase as a 100 us clock with 2 ns edges and a 5% derate on both sides. bias_ready is timed for recovery and removal as an input arriving 20 us to 40 us after a rising phase edge, which the park guarantees, and ready as an output sampled within half a period. The flow repairs both corners (CORNERS = slow fast) with 0.1 ns of hold margin, and fills with sg13g2_fill_1 and sg13g2_fill_2 only.

The script prints the worst setup and hold slack over both corners and one violation count, the sum of routing DRC, routing antennas, placement, and the slew, capacitance, fanout and antenna checks of the timing sessions. Any failed stage or missing figure stops it with a non-zero exit.

| Figure | Result |
|---|---|
| ctrl_flow.setup_slack_ns | 49998.9 ns |
| ctrl_flow.hold_slack_ns | 0.119 ns |
| ctrl_flow.violations | 0 |
| cells | 4 sg13g2_dfrbpq_1, 1 sg13g2_tiehi, 3 sg13g2_buf_2 (clock tree), 2 sg13g2_buf_1 (ports) |

The results come from `make ctrl` in the work tree of this change. The hold slack is the clock tree's skew against a direct flop-to-flop path at the fast corner. The die is 100 um by 100 um because the stock power grid needs a 55 um core for its TopMetal straps.

`make ctrl` runs the flow into build/ctrl/flow and writes build/ctrl/sine_ctrl.spice with scripts/ctrl_netlist.tcl, the subcircuit `sine_ctrl vlogic vss phase bias_ready ready` built from the kit's standard-cell schematics. The script takes the cells from the kit's SPICE, refuses any element that is not an sg13_lv_nmos or sg13_lv_pmos with w, l, as, ad, ps and pd (or an antenna diode), drops cells without devices, adds each routed net's capacitance from the flow's SPEF as a cparasitic, and gives every inner net of a cell 0.5 fF of estimated wiring, which the kit's schematics leave out.

## Verification

| Bench | Row | What it does |
|---|---|---|
| ctrl_rtl | ctrl_bench | sine_ctrl in Icarus around the Verilog-A model of the source through ngspice's d_cosim, with a checker of its own |
| ctrl_reset | ctrl_reset | reset test in Icarus on the RTL and on the routed netlist, counting samples where ready is unknown |
| ctrl_flow | ctrl_setup, ctrl_hold, ctrl_violations | the flow script |
| ctrl | ctrl_ready, ctrl_ioff, ctrl_run, ctrl_droop | the routed logic as transistors on its gated rail |

The checker of ctrl_rtl drives en and checks that ready is low at the start, in reset and 5 us after en falls, rises on exactly the fourth rising phase edge after bias-ready, stays high, and rises once in each of three full wake-ups and never in a wake-up cut after two periods. It prints the failures as ctrl_rtl.failures, 0 failures in 40 checks against the first version of the model (`tclsh benches/ctrl_bench.tcl` with that model). The reset test starts with every input unknown, asserts reset, runs phase while held, and powers down with phase unknown. The kit's Verilog cell models are read without their specify blocks, which Icarus does not accept.

The transistor bench (benches/ctrl.sp) feeds phase through 10 kohm with 0.5 ns edges, raises bias-ready 50 us after enable and powers down at 850 us. The run below is `signoff sim signoff/rutsine.toml ctrl --corner tt,ss_cold,ff_hot,ff_cold,ss_hot --samples 0`, routed netlist and rail schematic.

| Corner | ready after bias-ready (periods) | Running current (nA) | Power-down current (nA) | Rail droop (mV) |
|---|---|---|---|---|
| tt | 3.75 | 4.20 | 0.0037 | 69 |
| ss_cold | 3.75 | 1.43 | 0.0002 | 56 |
| ff_hot | 3.75 | 99.6 | 0.174 | 87 |
| ff_cold | 3.75 | 12.5 | 0.0066 | 86 |
| ss_hot | 3.75 | 2.43 | 0.0084 | 56 |

The running current includes the cells' leakage, which at ff_hot is about 100 nA for ten cells of thin-oxide devices. It only counts while the source runs, and the power row is set at the typical corner. In power-down the logic adds 0.17 nA at ff_hot to the analog's 8.2 nA.

The planted fault tests/faults/fault_ready_count.patch takes ready from the third stage. ctrl_bench catches it with 9 failures, the reset test still gives no unknown output, and the transistor bench gives ready 2.75 periods after bias-ready at tt (`signoff sim` of the ctrl bench on a patched copy after `make ctrl`).

## In the whole circuit

The top level places the rail and the routed netlist beside the analog blocks, with bias-ready taken from the bias block's rdy. The sine, startup and powerdown benches therefore run the logic as transistors, and scripts/ready_figures.tcl reads ready, phase and rdy from the sine and startup records. The decks that hold the logic set `.option chgtol=1e-15`, without which ngspice stopped at the enable or bias-ready edge at some corners (doc/notes/ctrl-whole-circuit-timestep.md).

| Corner | ready edges, sine | ready edges, supply ramp | ready edges, en dropped for 40 us | ioff (nA) |
|---|---|---|---|---|
| tt | 4 | 4 | 4 | 0.61 |
| ss_cold | 4 | 4 | 4 | 0.18 |
| ff_hot | 4 | 4 | 4 | 8.50 |
| ff_cold | 4 | 4 | 4 | 1.57 |
| ss_hot | 4 | 4 | 4 | 1.06 |

These come from `signoff sim signoff/rutsine.toml sine startup powerdown --corner C --samples 0` in the work tree of this change (extracted core, other blocks from their schematics, routed logic). ready stayed under 1% of vdd until bias-ready and in power-down, and over 99.9% of vdd from its edge to power-down, in every run.

doc/notes/ctrl-rail-droop.md, doc/notes/ctrl-bench-edges.md, doc/notes/ctrl-flow-floorplan.md and doc/notes/ctrl-cosim-ready.md record what failed on the way.
