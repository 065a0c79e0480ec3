# Core capacitances after extraction

The gain cell and shaper were sized on the schematic with their wire loads estimated. Once drawn, the extracted core (Magic, signoff/core.toml) carries the wiring capacitance below at the nodes that set the well loops and the shaper's gate lead. The drawn cap_cmim devices are extracted as devices and are not included.

| Node | Wiring (fF) | Largest couplings (fF) |
|---|---|---|
| D5, D6 | 33, 35 | 13 to vss, 2 to the gain pair's source |
| well A, well B | 154, 156 | 53 to g56, 29 to g12 and 28 to g34, 19 to vss |
| g12, g34 | 100, 99 | 29 to well A, 28 to well B, 15 to vss, 11 to each other |

The dominant-pole capacitors on D5 and D6 were sized with the extracted 35 fF in place (0.05 pF each), so the loop bench, which injects at D5, D6 and the wells of the extracted core, already holds the drawn wiring. It gives 52.5 degrees and 51.6 kHz at tt (loop bench, extracted core).

Each diode gate g12 and g34 is led by a 0.22 pF capacitor to the opposite well. The drawn wiring adds about 28 fF to that well and about 29 fF to the gate's own well, which pulls the other way, so the net lead stays at the capacitor's value within about 1%. The 10 kHz THD of the core bench at tt is -37.1 dBc on the schematic and -36.6 dBc extracted (`signoff sim signoff/core.toml core --corner tt`, with and without `--schematic`, with the committed output stage), so the capacitor's value, found on the schematic, is kept.

Magic extracts no n-well junction capacitance. The two wells' junctions to the substrate add about 0.29 pF each, which the extracted netlist lacks. A run with that capacitance added by hand to a copy of the extracted netlist gave -31.2 dBc at ff_hot on an earlier layout, against -30 dBc for the core's own row, so this term is listed as open in signoff/pending.
