* rutsine output stage

.subckt rutsine_out vdd vss nb pb on oa ob iout

* take 2 Iu off each input and add Iq = Iu/2
* The remainder Iq +- Iu z (2 nA to 8 nA) sets the output's idle at G Iq.
XSa1 oa nb vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSa2 oa nb vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQa1 qa pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQa2 oa pb qa vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSb1 ob nb vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSb2 ob nb vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQb1 qb pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQb2 ob pb qb vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input diodes, thick-oxide NMOS
* The thin-oxide long NMOS sits under 0.1 V at 2 nA at ff_hot, which leaves the
* 2 Iu sinks on the same node out of saturation; sg13_hv_nmos sits at 0.35 V to 0.55 V.
XNa oa oa vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNb ob ob vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascode biases
* ncas is one thick-oxide V_GS above a thin-oxide diode of W/L = 1/100, so the
* pull devices keep about 0.15 V (ff_hot) to 0.3 V (ss_cold) of V_DS.
XMcp ncas pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcn1 ncas ncas nc1 vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcn2 nc1 nc1 vss vss sg13_lv_nmos w=0.3u l=30u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMpp1 pc1 pc1 vdd vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMpp2 pcas pcas pc1 vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpn pcas nb vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pull, G = 7 from oa
XNp1 np oa vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNp2 np oa vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNp3 np oa vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNp4 np oa vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNp5 np oa vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNp6 np oa vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNp7 np oa vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNpc iout ncas np vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* fold ob into a PMOS diode
XNf pf ob vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPd pf pf vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPdo pf on vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* push, G = 7 from pf
XPu1 pp pf vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPu2 pp pf vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPu3 pp pf vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPu4 pp pf vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPu5 pp pf vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPu6 pp pf vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPu7 pp pf vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPuc iout pcas pp vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
XCw1 oa vss cparasitic c=5f
XCw2 ob vss cparasitic c=5f
XCw3 pf vss cparasitic c=5f
XCw4 iout vss cparasitic c=10f
.ends rutsine_out
