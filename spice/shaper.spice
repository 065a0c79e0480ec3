* rutsine shaper

.subckt rutsine_shaper vdd vss nb pb off d5 d6 oa ob

* VS rail, 7 Iu
* The header is off in power-down, so the wells and VS can float without a
* path from vdd through the source-well junctions and the followers.
XMh hv off vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMvs vs vs hv hv sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* M5 and M6 gate replica, well on its own source so the wells centre on VS
XMr g56 g56 vs vs sg13_lv_pmos w=15u l=15u as=5.1p ad=5.1p ps=30.68u pd=30.68u
XNr g56 nb vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* translinear devices, 225 um2 each for the loop mismatch
XM1 g12 g12 vs wa sg13_lv_pmos w=15u l=15u as=5.1p ad=5.1p ps=30.68u pd=30.68u
XM4 g34 g34 vs wb sg13_lv_pmos w=15u l=15u as=5.1p ad=5.1p ps=30.68u pd=30.68u
XM2 ob g12 s23 wb sg13_lv_pmos w=15u l=15u as=5.1p ad=5.1p ps=30.68u pd=30.68u
XM3 oa g34 s23 wa sg13_lv_pmos w=15u l=15u as=5.1p ad=5.1p ps=30.68u pd=30.68u
XM5 d5 g56 vs wa sg13_lv_pmos w=15u l=15u as=5.1p ad=5.1p ps=30.68u pd=30.68u
XM6 d6 g56 vs wb sg13_lv_pmos w=15u l=15u as=5.1p ad=5.1p ps=30.68u pd=30.68u
XM5d ob g56 vs wa sg13_lv_pmos w=15u l=15u as=5.1p ad=5.1p ps=30.68u pd=30.68u
XM6d oa g56 vs wb sg13_lv_pmos w=15u l=15u as=5.1p ad=5.1p ps=30.68u pd=30.68u

* force M1 and M4 at Iu
XN1 g12 nb vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN4 g34 nb vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* S23 tail, 2 Iu
XPt1 s23 pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPt2 s23 pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate lead
* Each diode gate must move by -n/eta of its own well, and its 1.2 pF of gate
* at Iu would lag by about 4 us. A capacitor to the opposite well moves it
* at once. The value was found from the 10 kHz THD of the shaper bench at tt.
XCg12 g12 wb cap_cmim w=12.1u l=12.1u
XCg34 g34 wa cap_cmim w=12.1u l=12.1u

* sink line from one source unit
* The D5 and D6 sinks must equal the gain tail plus the S23 tail, both source
* units, so they are mirrored from a source unit and not taken from nb. Stacks
* of four cut the drain-voltage dependence of the long NMOS about three times.
XPs ns pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNr00 ns ns nr0a vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNr01 nr0a ns nr0b vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNr02 nr0b ns nr0c vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNr03 nr0c ns vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNr10 ns ns nr1a vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNr11 nr1a ns nr1b vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNr12 nr1b ns nr1c vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNr13 nr1c ns vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNr20 ns ns nr2a vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNr21 nr2a ns nr2b vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNr22 nr2b ns nr2c vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNr23 nr2c ns vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNr30 ns ns nr3a vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNr31 nr3a ns nr3b vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNr32 nr3b ns nr3c vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNr33 nr3c ns vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* D5 sink, 2 Iu
XNa00 d5 ns na0a vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa01 na0a ns na0b vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa02 na0b ns na0c vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa03 na0c ns vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa10 d5 ns na1a vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa11 na1a ns na1b vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa12 na1b ns na1c vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa13 na1c ns vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa20 d5 ns na2a vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa21 na2a ns na2b vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa22 na2b ns na2c vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa23 na2c ns vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa30 d5 ns na3a vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa31 na3a ns na3b vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa32 na3b ns na3c vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa33 na3c ns vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa40 d5 ns na4a vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa41 na4a ns na4b vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa42 na4b ns na4c vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa43 na4c ns vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa50 d5 ns na5a vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa51 na5a ns na5b vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa52 na5b ns na5c vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa53 na5c ns vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa60 d5 ns na6a vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa61 na6a ns na6b vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa62 na6b ns na6c vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa63 na6c ns vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa70 d5 ns na7a vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa71 na7a ns na7b vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa72 na7b ns na7c vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa73 na7c ns vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* D6 sink, 2 Iu
XNb00 d6 ns nb0a vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb01 nb0a ns nb0b vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb02 nb0b ns nb0c vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb03 nb0c ns vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb10 d6 ns nb1a vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb11 nb1a ns nb1b vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb12 nb1b ns nb1c vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb13 nb1c ns vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb20 d6 ns nb2a vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb21 nb2a ns nb2b vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb22 nb2b ns nb2c vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb23 nb2c ns vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb30 d6 ns nb3a vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb31 nb3a ns nb3b vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb32 nb3b ns nb3c vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb33 nb3c ns vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb40 d6 ns nb4a vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb41 nb4a ns nb4b vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb42 nb4b ns nb4c vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb43 nb4c ns vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb50 d6 ns nb5a vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb51 nb5a ns nb5b vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb52 nb5b ns nb5c vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb53 nb5c ns vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb60 d6 ns nb6a vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb61 nb6a ns nb6b vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb62 nb6b ns nb6c vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb63 nb6c ns vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb70 d6 ns nb7a vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb71 nb7a ns nb7b vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb72 nb7b ns nb7c vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb73 nb7c ns vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* dominant pole of the well loops
XCd5 d5 vss cap_cmim w=8.2u l=8.2u
XCd6 d6 vss cap_cmim w=8.2u l=8.2u

* well followers, 5 Iu each
* W/L = 1/8 keeps V_SG near 0.4 V, which holds M5 and M6 saturated at ff_hot
* and keeps D5 low enough for the gain pair.
XM7 vss d5 wa wa sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8 vss d6 wb wb sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPa1 wa pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPa2 wa pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPa3 wa pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPa4 wa pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPa5 wa pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPb1 wb pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPb2 wb pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPb3 wb pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPb4 wb pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPb5 wb pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* well to substrate junctions
* Each well is about 1500 um2 with 220 um of edge (four 15 um devices, the
* follower and ties, in two halves). At the kit's 0.07 fF/um2 and 0.47 fF/um
* at zero bias this is 0.2 pF.
XCja wa vss cparasitic c=0.2p
XCjb wb vss cparasitic c=0.2p

* wire loads
XCw1 vs vss cparasitic c=2f
XCw2 g56 vss cparasitic c=2f
XCw3 g12 vss cparasitic c=2f
XCw4 g34 vss cparasitic c=2f
XCw5 s23 vss cparasitic c=2f
XCw6 ns vss cparasitic c=2f
.ends rutsine_shaper
