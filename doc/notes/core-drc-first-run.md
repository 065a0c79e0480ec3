# Core layout: metal area and notch errors on the first DRC

## Symptom

The kit's KLayout deck found M2.d, M3.d and M4.d (least area 0.144 um2) on lone via pads, and M1.b (0.18 um space or notch) at the well taps of the bias rows.

## Cause

Vias were drawn on 0.3 um pads, 0.09 um2, which is too small where a pad is the only metal of its layer, as in a via stack. Each well tap sat 0.3 um from the corner of its ring, so the tap's pad and the ring's side left a 0.07 um notch.

## Fix

Via pads are 0.4 um (0.16 um2), with 0.3 um kept where a pad sits beside a narrow device. The well tap moved over the middle of the row's first cell, where no drop runs.
