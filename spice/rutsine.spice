* rutsine top level

.include core.spice

.subckt rutsine vdd vss iref en iout phase
Xbias vdd vss iref en on off nb pb vmid rdy park rutsine_bias
Xosc vdd vss vtri vmid up dn park nb pb off rutsine_osc
Xcmp vdd vss vtri vmid nb pb park off up dn phase rutsine_cmp
Xcore vdd vss vtri vmid nb pb off oa ob rutsine_core
Xout vdd vss nb pb on rdy oa ob iout rutsine_out

* wire loads between blocks
XCw1 vtri vss cparasitic c=10f
XCw2 oa vss cparasitic c=10f
XCw3 ob vss cparasitic c=10f
XCw4 nb vss cparasitic c=20f
XCw5 pb vdd cparasitic c=20f
.ends rutsine
