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
     - open: ioff row with the logic in the powerdown bench, logic not built yet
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
     - open: the control logic is not built yet
   * - R3
     - The THD rows could pass on a schematic core while the extracted core,
       with more capacitance on D5 and D6, distorts more.
     - high
     - The sine and loop decks must simulate the rutsine_core extracted in the
       same run and fail without it.
     - open: the core has no layout yet
