# Core layout: the sink line's follower (taken out)

The follower was drawn and then taken out with its schematic, because it slowed the whole circuit's start-up (doc/notes/shaper-z-gain.md). The drawing stood as follows. The follower Mf, its load Nf and the capacitor Cf from nd to ns sit in a row
of their own between the sink block and the replica row. The row has its own
substrate ring, Cf lies left of it, and nd has its own bus line. The core grew
from 188 um by 203.2 um to 189 um by 215.0 um. The extraction gives 41 fF of
wiring on nd and 455 fF on ns, most of it the stacks' own gate wiring.

These failures were met while drawing it, each in
`signoff run signoff/core.toml` (DRC and LVS of the drawn core).

**LVS, the line's gates off ns.** The first layout took nd and ns from the two
pairs of the line group whose upper strip is unflipped. There is only one such
pair, so the gates' link was never drawn, and LVS found the 48 gates on a net
of their own. Both links now leave the middle pair, 1.2 um apart, so that
their metal3 links pass each other.

**TGO.b, thick oxide against the ring.** The thick-oxide follower at 0.6 um
from the substrate ring left 0.18 um between ThickGateOx and the ring's Activ
against 0.27 um. An empty slot in the row puts one cell gap in front of it.

**M2.b, vias beside the gate via.** At a length of 0.45 um the generator's
source and drain metal2 columns came within 0.15 um of the gate via's metal2.
The follower is drawn with source and drain vias over 80% of the width.

**M2.d, lone metal2 pad.** The load's source is tied to the ring in metal1, so
its via1 left a lone metal2 pad. The load is drawn without source vias.

**M1.b, notches between gate straps.** A first placement of the ns via stack
between two facing gate straps left 0.18 um notches in metal1. It was moved to
the facing-diffusion pair, as above.

## Open

With the drawn core, the core bench's DC sweep at ff_hot reaches its first
point only through ngspice's transient fallback, which signoff reports in a
note. The schematic core does not need it. A plain operating point of the
extracted core agrees with the schematic's (nd 0.438 V, ns 0.134 V, D5 within
7 mV), and the fallback went away when the wiring capacitances of nd and ns
were deleted, so it is taken as numerics. The bench's .nodeset does not name
nd, because the extracted and schematic netlists name it differently.
