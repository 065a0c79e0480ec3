# Core layout: substrate feed shorted every net of the shaper

## Symptom

The first LVS of rutsine_core found vss shorted to oa and ob, and the extracted netlist had every translinear PMOS, the gate-lead and D5 and D6 capacitors with all their pins on one net.

## Cause

Each substrate ring was fed from its right-hand side in metal1, straight across to the vss line right of the core. The rings of the left well halves end at the centre of the shaper array, so their feeds crossed the right-hand halves in metal1 and joined their well rings, device contacts and ties.

## Fix

Only the right-hand halves feed their rings to the vss line, and two metal1 bridges join the substrate rings across the centre gap. LVS then matched.
