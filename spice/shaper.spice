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
* The loop needs I1 = I4 exactly and their absolute value not at all, so they
* are 180 um2 sinks for their match.
XN1 g12 nb vss vss sg13_lv_nmos w=1.5u l=120u ng=3 as=0.26p ad=0.26p ps=2.52u pd=2.52u
XN4 g34 nb vss vss sg13_lv_nmos w=1.5u l=120u ng=3 as=0.26p ad=0.26p ps=2.52u pd=2.52u

* S23 tail, 2 Iu, matched to the gain tail
XPt s23 pb vdd vdd sg13_lv_pmos w=9.2u l=20u ng=2 as=1.56p ad=1.56p ps=10.88u pd=10.88u

* gate lead
* Each diode gate must move by -n/eta of its own well, and its 1.2 pF of gate
* at Iu would lag by about 4 us. A capacitor to the opposite well moves it
* at once. The value was found from the 10 kHz THD of the shaper bench at tt.
XCg12 g12 wb cap_cmim w=12.1u l=12.1u
XCg34 g34 wa cap_cmim w=12.1u l=12.1u

* sink line from a matched source pair
* The D5 and D6 sinks must equal the gain tail and the S23 tail, so they are
* mirrored 1:1 from a local line that a pair of the same source units drives,
* not from nb. Each sink and the line's diode is a stack of sixteen, which
* holds the sink within 1.8% of the diode from 0.2 V to 0.72 V of V_DS, the
* range of D5 over the corners. A single long NMOS gains 6% over that range.
* The 800 um2 of each sink keeps D5 against D6 to 0.4% (sigma), the largest
* term of the shaper's zero.
XPs ns pb vdd vdd sg13_lv_pmos w=9.2u l=20u ng=2 as=1.56p ad=1.56p ps=10.88u pd=10.88u
XNr00 ns ns nr1 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNr01 nr1 ns nr2 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNr02 nr2 ns nr3 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNr03 nr3 ns nr4 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNr04 nr4 ns nr5 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNr05 nr5 ns nr6 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNr06 nr6 ns nr7 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNr07 nr7 ns nr8 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNr08 nr8 ns nr9 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNr09 nr9 ns nr10 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNr10 nr10 ns nr11 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNr11 nr11 ns nr12 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNr12 nr12 ns nr13 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNr13 nr13 ns nr14 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNr14 nr14 ns nr15 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNr15 nr15 ns vss vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* D5 sink, 2 Iu, 800 um2
XNa00 d5 ns na1 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNa01 na1 ns na2 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNa02 na2 ns na3 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNa03 na3 ns na4 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNa04 na4 ns na5 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNa05 na5 ns na6 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNa06 na6 ns na7 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNa07 na7 ns na8 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNa08 na8 ns na9 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNa09 na9 ns na10 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNa10 na10 ns na11 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNa11 na11 ns na12 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNa12 na12 ns na13 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNa13 na13 ns na14 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNa14 na14 ns na15 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNa15 na15 ns vss vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* D6 sink, 2 Iu, 800 um2
XNb00 d6 ns nb1 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNb01 nb1 ns nb2 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNb02 nb2 ns nb3 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNb03 nb3 ns nb4 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNb04 nb4 ns nb5 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNb05 nb5 ns nb6 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNb06 nb6 ns nb7 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNb07 nb7 ns nb8 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNb08 nb8 ns nb9 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNb09 nb9 ns nb10 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNb10 nb10 ns nb11 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNb11 nb11 ns nb12 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNb12 nb12 ns nb13 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNb13 nb13 ns nb14 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNb14 nb14 ns nb15 vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNb15 nb15 ns vss vss sg13_lv_nmos w=8u l=6.25u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dominant pole of the well loops
* With the 35 fF of drawn wiring on each node, 0.05 pF leaves 52 degrees of
* margin at the worst corner and the highest crossover the margin allows.
XCd5 d5 vss cap_cmim w=5.8u l=5.8u
XCd6 d6 vss cap_cmim w=5.8u l=5.8u

* well followers, 5 Iu each
* W/L = 1/8 keeps V_SG near 0.4 V, which holds M5 and M6 saturated at ff_hot
* and keeps D5 low enough for the gain pair.
XM7 vss d5 wa wa sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8 vss d6 wb wb sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPa wa pb vdd vdd sg13_lv_pmos w=5u l=5u ng=5 as=1.02p ad=1.02p ps=8.04u pd=8.04u
XPb wb pb vdd vdd sg13_lv_pmos w=5u l=5u ng=5 as=1.02p ad=1.02p ps=8.04u pd=8.04u

.ends rutsine_shaper
