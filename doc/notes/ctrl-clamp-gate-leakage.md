# Gate leakage of the ready clamp in power-down

The first rail drove ready low in power-down through two sg13_lv_nmos
(0.3 um by 0.5 um) whose gates sit on off, at vdd while en is low. In the
whole circuit the powerdown bench gave 10.1 nA at ff_hot against the row's
10 nA, 1.7 nA more than without the rail (`signoff sim signoff/rutsine.toml
powerdown --corner ff_hot`). Ammeters in the rail's supply branches read
under 0.2 nA, and 1.6 nA flowed into its off port: the thin-oxide gates'
tunnelling current, drawn from the bias block's off driver. The logic's own
bench drives off from an ideal source, so it did not count this current.

Fix: both clamp NMOS are sg13_hv_nmos (0.3 um by 0.45 um). The powerdown
bench then gave 8.50 nA at ff_hot with the rail and the routed logic.
