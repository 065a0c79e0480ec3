* rutsine top level

.include core.spice
.include ctrl.spice

.subckt rutsine vdd vss iref en iout phase ready
Xbias vdd vss iref en on off nb pb vmid rdy park rutsine_bias
Xosc vdd vss vtri vmid up dn park nb pb off rutsine_osc
Xcmp vdd vss vtri vmid nb pb park off up dn phase rutsine_cmp
Xcore vdd vss vtri vmid nb pb off oa ob rutsine_core
Xout vdd vss nb pb on rdy oa ob iout rutsine_out
Xrail vdd vss off ready_logic ready vlogic rutsine_ctrl_rail
Xctrl vlogic vss phase rdy ready_logic sine_ctrl

* wire loads between blocks
XCw1 vtri vss cparasitic c=10f
XCw2 oa vss cparasitic c=10f
XCw3 ob vss cparasitic c=10f
XCw4 nb vss cparasitic c=20f
XCw5 pb vdd cparasitic c=20f
XCw6 phase vss cparasitic c=5f
XCw7 rdy vss cparasitic c=5f
.ends rutsine
