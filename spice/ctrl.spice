* rutsine logic rail

.subckt rutsine_ctrl_rail vdd vss off ready_logic ready vlogic

* header switch
* Thick-oxide PMOS, because an sg13_lv_pmos of the same on-resistance
* (1 um by 0.5 um) leaks 16 times more: 11 pA against 180 pA at ff_hot with
* the full supply across it, where the ioff row leaves 1.8 nA beside the
* analog's 8.2 nA. Its 6 kohm at ff_hot and 13 kohm at ss_cold only
* recharge the rail capacitor between edges, in under 20 ns.
XMh vlogic off vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* rail capacitor
* MIM, since the stock decap cells leak. A phase edge takes about 0.1 pC
* from the rail (clock tree, flops and the input's crowbar), which 150 fF
* turned into a droop of 0.27 V; 1.35 pF holds it near 70 mV.
XCr vlogic vss cap_cmim w=30u l=30u

* ready isolation
* Two NOR gates on vdd with off as one input, so ready is driven low in
* power-down. The floating ready_logic draws no crowbar current, because the
* off PMOS breaks each pull-up stack. Long devices keep their leakage low.
* The NMOS that off turns on in power-down are thick-oxide: as sg13_lv_nmos
* their gates drew 1.6 nA from off at ff_hot (powerdown bench, whole
* circuit), which took ioff to 10.1 nA.
XMa1p a1 off vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMa2p ready_b ready_logic a1 vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMa1n ready_b off vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMa2n ready_b ready_logic vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMb1p b1 off vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMb2p ready ready_b b1 vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMb1n ready off vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMb2n ready ready_b vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* wire loads
XCw1 vlogic vss cparasitic c=10f
XCw2 ready_b vss cparasitic c=1f
XCw3 ready vss cparasitic c=2f
XCw4 a1 vss cparasitic c=0.5f
XCw5 b1 vss cparasitic c=0.5f
XCw6 off vss cparasitic c=2f
.ends rutsine_ctrl_rail
