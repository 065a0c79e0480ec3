Design review
=============

The plan was reviewed before design work by reading and arithmetic, with the
kit's model files and without simulation. Each finding below names its failing
case, the fix taken into the plan, and the row or bench that covers it. A
status of *open* means that the covering row is still on signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - The output subtracted the gain cell's forced currents while I3 and I2
       follow wells that lag I5 and I6; at tt with x_pk = 0.44 the error is a
       square wave of -28.1 dBc.
     - high
     - Duplicates M5' and M6' in wells A and B feed the output, so every
       combined current carries the same lag.
     - shaper bench (z at 10 kHz against DC), thd row
   * - O2
     - Gain-cell copies through 2.2 pF NMOS mirror lines lagged 6.4 us to
       11 us, giving -30.3 dBc and a 5% amplitude loss.
     - high
     - The pair's drains feed D5 and D6 directly against static 2 Iu sinks.
     - gain bench (10 kHz against DC), thd and amp rows
   * - O3
     - With a 20 nA tail the comparator delay was about 2.7 us, an overshoot
       that put x_pk at 0.49 (-30 dBc) and moved over corners.
     - high
     - Static ratioed devices drive a small latch, the tail is raised, and k is
       set from the simulated trip point.
     - cmp bench rows for x_pk and t_d at every corner
   * - O4
     - Pair wells on moving sources made the timing-node capacitance vary by
       +-4% across the swing, a -35 dBc term.
     - medium
     - The pair wells sit on vdd, a quiet rail.
     - osc bench slope figures, thd row
   * - O5
     - The plan assumed n = 1.28; the kit's sg13_lv_pmos was estimated at 1.13,
       which changes V_h, the well swing and the cost of offset.
     - medium
     - n is measured by a DC sweep and the budgets are redone; the sink V_DS
       is printed at every corner.
     - shaper notes (doc/shaper.md), shaper bench well swing and sink V_DS
   * - L1
     - On a supply ramp the 5 pF iref line charged at 10 nA for 230 us and the
       timing capacitor climbed for another 370 us, 600 us in all.
     - high
     - Follower boosts charge the bias lines while the capacitor is parked at
       v_mid, until the bias-ready detector releases it.
     - startup row
   * - L2
     - Wake-up recharged gate lines of 9 pF to 19 pF at 20 nA, 190 us to
       380 us.
     - high
     - The same boost acts on en, and the timing capacitor is parked until
       bias-ready.
     - wake row (open: with 1 pF on the iref pin the charge dumped at enable
       trips bias-ready early)
   * - L3
     - The logic stayed on vdd in power-down and leaked 3 nA to 6 nA at 70 C.
     - high
     - Header switch on en, fill cells without decap, ready clamped low.
     - ioff with the routed logic in the powerdown bench at every corner,
       ctrl_ioff on the logic alone
   * - L4
     - Counting the reference at vdd while running but not in power-down
       weakened the ioff row.
     - high
     - iref is disconnected while en is low, and both figures count the
       current into iref with that into vdd.
     - powerdown bench (vdd and iref together)
   * - L5
     - v_mid was the NMOS mirror gate line, so a park dumped 90 fC into it and
       the pair wells coupled the triangle into every mirror.
     - medium
     - v_mid comes from its own branch of two PMOS diodes with 0.5 pF, and
       the pair wells sit on vdd.
     - startup toggle case, thd row
   * - B1
     - Threshold centre offset of 1.68 mV at 3 sigma gave -27.6 dBc with the
       other terms.
     - high
     - Pairs of 200 um2 a device, large static sinks, budget at 2 and 3 sigma.
     - thd_mismatch row (open: missed on the schematic)
   * - B2
     - A 0.5 us comparator delay was not reachable, and a 9.8 kHz centre left
       3.8% at ss_hot.
     - high
     - As O3, with the typical frequency centred at 9.83 kHz.
     - freq row at ff_cold and ss_hot
   * - B3
     - The x_pk window of 0.40 to 0.47 gave 2.1% of THD at its edges.
     - medium
     - The window is 0.42 to 0.46.
     - cmp x_pk row
   * - B4
     - Translinear mismatch was not budgeted; small devices gave 4.2% THD and
       large ones a 24 kHz well pole.
     - high
     - 220 um2 a device, wells of about 1.5 pF, followers of about 55 nA.
     - thd_mismatch and loop_pm rows (loop_ugf open: 38 kHz to 57 kHz)
   * - B5
     - The current budget missed the gate replica, the cascode biases and a
       second copy of I5 and I6, up to 0.79 uW.
     - medium
     - Every branch listed; the output takes its DC off at unit level, so the
       push idles near 35 nA.
     - power row

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With v_mid one NMOS V_GS above ground and D5 and D6 following vdd, the
       gain pair leaves saturation at ff_hot (1.32 V), since its sources sit
       below its drains.
     - high
     - v_mid is taken from vdd, two PMOS V_SG below it (one below VS), so the
       pair's sources and drains move together.
     - shaper bench, the gain pair's least V_SD at every corner
   * - R2
     - The ready counter is reset only while its rail is down, so it wakes in
       an arbitrary state and can assert ready at once.
     - high
     - The counter must be held in reset, and ready low, until bias-ready,
       which comes after the logic rail is up; ready is checked on transistors
       in the sine and startup benches.
     - ctrl_reset, ctrl_bench; ready_edges, ready_low and ready_off in the
       sine bench, ready_edges_ramp, ready_low_ramp, ready_edges_toggle,
       ready_low_toggle and ready_off_toggle in the startup bench
   * - R3
     - The THD rows could pass on a schematic core while the extracted core,
       with more capacitance on D5 and D6, distorts more.
     - high
     - The sine and loop decks must simulate the rutsine_core extracted in the
       same run and fail without it.
     - open: the core has no layout yet

Review of the first cut
-----------------------

The first cut (schematic) met every row at the five corners but not under
mismatch. It was run with mismatch left on in one group of devices at a time
(mm_ok=0 on every other device), 16 fixed samples of the sine bench at tt each,
and each finding below is a failing case from those runs. Status *open* means
that the covering row is still on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The output stage alone spread the peak current from 31.8 nA to
       65.3 nA (1 um2 thick-oxide mirrors, about 20% a device), and one
       sample left the pull side off after the 2 Iu subtraction.
     - high
     - Class-A output with both gain mirrors PMOS, sized for a gain sigma of
       2% a path, and a static 2 Iu from the output's own copy of the
       shaper's sink line, with an idle of 6 nA against a 3-sigma offset
       of about 0.45 nA.
     - amp_mismatch, out_gain over 16 samples
   * - F2
     - The comparator's 4.5 um2 moving loads gave THD down to -27.9 dBc and
       a frequency spread of 9.10 kHz to 10.24 kHz.
     - high
     - Open. One threshold ratio shared by both thresholds (diode D and
       copy K, exchanged at each turn) met the spread rows in the cmp bench
       after static threshold sinks missed their delay within the current
       budget, but in the whole circuit its powered-down operating point did
       not converge at tt and ss_hot and the wake-up reached 300.1 us and
       340.7 us, so the first cut's loads are still in the circuit.
     - thd_mismatch, cmp_centre and cmp_xpk_spread over 16 samples
   * - F3
     - The 12.5 um2 sinks that force M1 and M4 gave THD down to -29.5 dBc.
     - high
     - 180 um2 forcing sinks.
     - thd_mismatch, shaper_zero over 16 samples
   * - F4
     - The shaper's unit sources and sinks spread the amplitude by about 8%.
     - high
     - Gain tail, S23 tail and sink-line feed as pairs of matched 92 um2
       units, D5 and D6 sinks of 800 um2 mirrored 1:1 from the line.
     - amp_mismatch
   * - F5
     - With 1 pF to 2 pF on the iref pin the wake-up reached 359 us at
       ff_hot, and bias-ready was a delay.
     - high
     - One bench fixture with 3 pF on the pin for every bench; bias-ready
       from the reference node d held inside its settled band; a pin
       pre-charge was built and taken out (open).
     - wake, startup, bias_ready at every corner
   * - F6
     - H2 of -35.5 dBc at ss_cold without mismatch, vmid ripple of 6 mV to
       7 mV, well loops at 38 kHz to 57 kHz.
     - medium
     - The sine bench prints H2 and H3; three vmid buffers were built and
       taken out again (the first barely stable with the parked load, the
       third met the ripple row in the block benches and failed the whole
       run with the drawn core); the loops' bandwidth within the power row.
     - thd_stretch, loop_ugf, vmid ripple row
   * - F7
     - shaper_z_err 0.060 at ff_hot (sinks 6% over the tails), osc_slope
       0.974 at ff_hot.
     - medium
     - Sinks as stacks of sixteen from a line fed by the tails' own units;
       z_err 0.017 at tt but still 0.040 at ff_hot (shaper bench, extracted
       core), open; a follower that lifts the line's drain met the row at
       every corner on the schematic and slowed the whole circuit's start-up, and was taken
       out; osc_slope met at every corner and crossing.
     - shaper_z_err, osc_slope
   * - F8
     - The frequency moved by 5.1% sigma under mismatch.
     - medium
     - As F2, with the charge source and discharge mirror sized for 1%;
       open with F2 (4.8% sigma over mean with the first-cut comparator).
     - freq_spread over 16 samples
   * - F9
     - 8.0 nA of power-down current at ff_hot and 0.527 uW at tt leave little
       for the fixes and the logic.
     - low
     - Current budget per block (doc/architecture.md), table in the README
       from a named run.
     - ioff, power
   * - F10
     - Enable kicked iout with -219 nA and +79 nA at tt, up to 12 times the
       final peak at ff_hot.
     - low
     - Push and pull diodes clamped until enable, bias-ready and a settling
       timer all hold, and at once at power-down.
     - on_excursion and off_excursion rows in the sine bench

Review of the changed architecture
----------------------------------

The changed plan (class-AB output, static comparator thresholds, a
follower-current window for bias-ready) was reviewed by one reviewer who had no
part in it, by arithmetic and by small device runs of the reviewer's own at the
corners. The plan was then changed for each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Thin-oxide threshold sinks sit at the detector's switching point,
       0.165 V at ff_hot to 0.392 V at ss_cold; a stack of sixteen still
       moved the threshold by 0.037 in x over the corners.
     - high
     - Thick-oxide static sinks (within 0.4% over the corners), their drain
       capacitance counted in t_d.
     - cmp_static and cmp_xpk at every corner
   * - C2
     - A large reference diode on nb with 20 fF on the pin oscillated (96 mV
       peak to peak at tt, 1.23 V at ff_hot); a 10% iref step overshot 42%
       at ss_cold with 3 pF.
     - high
     - Fixed compensation on the reference node, the reference kept small
       enough, 45 degrees shown with 0 pF and 3 pF on the pin.
     - bias loop margin row at every corner
   * - C3
     - A window of Iu/2 to 2 Iu on the follower current is crossed at every
       swing and bounds the line only to a factor of two; with the pin at
       vdd the lines were within 5% only after 170 us to 326 us.
     - high
     - Detect the reference's own error (slope of d) and hold it for three
       slow time constants; wake budget redone with the reference's gate
       load.
     - bias_ready, wake, startup at every corner
   * - C4
     - A PMOS follower that discharges nb from its gate at 0 V passes 1.6 nA
       to 13 nA, less than the line diode, so it barely helps.
     - medium
     - NMOS pull-down driven by an inverted error.
     - wake at ss_cold
   * - C5
     - A pin clamp that conducts while en is low carries the reference's
       10 nA into ioff; a static diode steals 2% to 8% of iref at ss_cold.
     - medium
     - No clamp; the reference settles with the pin's time constant, which
       bias-ready waits for.
     - ioff, wake
   * - C6
     - The budget recounted from the named parts came to 514 nA (0.617 uW),
       with cascode biases, window copies and the vmid buffer uncounted.
     - medium
     - Class-A output at Iq = 6 nA with a 1:2 NMOS at the output, a 5 nA
       slope detector, every branch listed; 466 nA (0.559 uW) budgeted.
     - power, current table per block
   * - C7
     - An x offset of 0.030 (3 sigma of the budget's 0.010) alone gives
       -27.9 dBc, over the row.
     - medium
     - D5 and D6 sinks of 800 um2 each, x-offset sigma 0.0082.
     - thd_mismatch
   * - C8
     - A pull diode of W/L 0.1 sits at 76 mV to 95 mV at ff_hot, under
       4 U_T, and the pull gain rose to 8.1.
     - medium
     - Pull diode of W/L 1/100 or less; the class-A output's pull diode is
       carried at 21 nA with the same rule.
     - out_gain at every corner
   * - C9
     - A vmid follower with the plan's levels does not fit at ss_cold, and
       its output impedance peaks at 1.29 Mohm (Q about 3).
     - medium
     - Polarity, level shift and compensation specified, 45 degrees on the
       running and parked loads, ripple bounded from the 10 kHz to 50 kHz
       impedance.
     - vmid ripple row

Review of the class-A output
----------------------------

The class-A output that replaced the class-AB split was reviewed by a second
reviewer with no part in it, by arithmetic and by runs of the reviewer's own
build of the plan on the real bias and shaper.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - At enable iout peaked at 2.7 times the final peak at tt and 12 times
       (475 nA) at ff_hot, because the shaper's line and the output's own
       line charge at different rates and the pull needs two mirrors.
     - high
     - Push and pull diodes clamped until the core has settled after
       bias-ready.
     - on_excursion and off_excursion at every corner
   * - A2
     - The pull's NMOS stage lags 1.5 us to 1.9 us in moderate inversion, so
       the pull lags twice as long as the push; H2 of -40.6 dBc to -43.2 dBc.
     - medium
     - Lags matched on purpose; H2 of the stage at every corner.
     - out_h2 at every corner
   * - A3
     - The quoted prototype's pull diode of W/L 0.25 sat at 76 mV at ff_hot
       and its gain reached 7.59, outside the out_gain row.
     - medium
     - Pull diode of W/L 1/100 or less, results quoted from that build.
     - out_gain at every corner
   * - A4
     - The budget left out the output's own sink line and three cascode bias
       branches, about 115 nA in all and 0.601 uW for the chip.
     - medium
     - Every branch listed, cascode biases from one shared branch at a
       fraction of Iu, referenced to vdd for the push.
     - power, current_out
   * - A5
     - Thin-oxide cascodes at nodes A and B leaked 2.1 nA each at ff_hot in
       power-down.
     - medium
     - Thick-oxide cascodes at A and B.
     - ioff at every corner
   * - A6
     - The subtraction's offset is 0.24 nA to 0.36 nA sigma, not 0.15 nA; the
       smallest remainder at 3 sigma is still 1.3 nA.
     - low
     - Iq sinks of about 100 um2, the offset stated.
     - amp_mismatch
   * - A7
     - As en falls, iout kicks beyond twice the final peak for tens of
       nanoseconds at every corner, between 0.2 us grid points; found after
       this review.
     - low
     - Kept; the specification sets no limit; grid named.
     - off_excursion, grid only

Review of the shared-ratio comparator
-------------------------------------

The comparator with one ratio shared by both thresholds was reviewed by a
third reviewer with no part in it, on the reviewer's own build in a reduced
loop (bias, oscillator, comparator, gain cell into diode loads, schematic).

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A toggle that is lost or taken twice leaves the state charging past the
       upper threshold; N never rises again and vtri ran to 0.98 V at tt.
     - high
     - Recovery from a wrong state, shown by a bench case that starts beyond
       a threshold.
     - cmp bench recovery case
   * - S2
     - Thick-oxide exchange switches pass 5 nA only below 0.370 V at
       ss_cold, under the detector's 0.387 V, so the triangle swung +-100 mV
       at 3 kHz.
     - high
     - Thin-oxide switches, N's peak printed at ss_cold.
     - cmp_xpk at ss_cold
   * - S3
     - The toggle's slow clock edge drew 85 nA at tt and 204 nA at ff_hot
       against the first cut's 46 nA.
     - high
     - A regenerative fall or one starved clock buffer, within 60 nA.
     - current_cmp, power
   * - S4
     - Shared loads move both turning points together, so x_pk spreads by
       about 0.025 at the first cut's unit size; larger loads slow the diode
       line past the delay row.
     - high
     - Diode fed from both halves of a side, sizes set for x_pk and t_d at
       every corner.
     - cmp_xpk_spread, cmp_td, freq_spread
   * - S5
     - Nothing resets the toggle during the park, so the first turn can go
       the wrong way.
     - medium
     - Park as a reset of the toggle's charging state.
     - startup toggle case
   * - S6
     - Power-down leakage rose from 2.70 nA to 4.51 nA at ff_hot.
     - medium
     - Toggle and buffers behind an en header.
     - ioff at ff_hot
   * - S7
     - The cmp bench reads nodes that the scheme removes, and a DC sweep
       through a toggle has no defined state.
     - medium
     - A bench-only way to force the state for the sweep.
     - cmp_static, cmp_td
   * - S8
     - Read literally, the plan fed the diode from the vmid side while the
       triangle rises, which runs vtri to the rail.
     - low
     - The diode takes the vtri side while rising.
     - cmp_xpk
   * - S9
     - The pair offset with 200 um2 halves gives a centre sigma of 0.0025,
       not 0.002.
     - low
     - Budget corrected.
     - cmp_centre
