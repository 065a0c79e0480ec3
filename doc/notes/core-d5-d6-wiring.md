# Core layout: wiring on D5 and D6 cost 4 dB of THD at ff_hot

## Symptom

On the first extraction the core's 10 kHz THD (core bench) was -29.4 dBc at ff_hot against -33.5 dBc for the schematic without wire loads, short of the -30 dBc row. tt and ss_cold passed. These figures are from the shaper netlist of that time, with sinks of two strips a stage.

## Cause

D5 and D6 carried 102 fF and 112 fF of wiring, 42 fF of it between them, against about 0.1 pF of cap_cmim that sets the dominant pole of the well loops. Coupling between D5 and D6 counts twice in the differential pole, and the rest adds to it directly. Removing every capacitance on D5 and D6 from the extracted netlist gave -32.7 dBc, and removing the D5 to D6 coupling alone gave -30.6 dBc. The tracks ran side by side in every channel and on the left-hand bus.

Two first attempts made it worse. Putting g12 next to D5 and g34 next to D6 gave -28.4 dBc, because D5 follows well A and a diode gate must move against its own well. Grounded shield tracks between them gave -28.8 dBc, because the diode gates then carried 30 fF to 40 fF more to vss, which works against the gate-lead capacitors.

## Fix

In layout/core.tcl:

- M1 and M4 join drain to gate inside their own well half, so g12 and g34 stay in the gate channel between the shaper rows.
- D5 and D6 take the outer tracks of each channel, with an empty track beside them.
- D5 and D6 have their own metal4 lines over the shaper instead of lines on the left-hand bus.
- The D5 and D6 capacitors sit under their own tracks, and the sink stacks lie next to the pair.

With the current shaper netlist (sinks of four strips a stage), D5 and D6 carry 34 fF and 35 fF with 0.3 fF between them, and the core bench gives -32.1 dBc at ff_hot, -35.1 dBc at tt and -35.1 dBc at ss_cold on the extracted netlist.
