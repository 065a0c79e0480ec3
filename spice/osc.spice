* rutsine oscillator

.subckt rutsine_osc vdd vss vtri vmid up dn park nb pb off

* timing capacitor, 2 pF
XCt vtri vss cap_cmim w=36.5u l=36.5u

* charge source A and keeper B, about Iu/2 each
* L sets Ich for the period, since the pair gates on vtri add about 1.5 pF to
* the capacitor. A also feeds the discharge mirror while discharging, so both
* slopes come from the same device.
* Each is 44 um2, which keeps the charge current within 1% (sigma).
XMa ap pb vdd vdd sg13_lv_pmos w=2u l=21.8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb bp pb vdd vdd sg13_lv_pmos w=2u l=21.8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* steer A and B
* The switches are thick-oxide, because thin-oxide ones leaked 0.04 nA each
* at ff_hot, enough to set the charge slope 2.4% below the discharge slope.
XMsa1 ak park ap vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMsa2 vtri dn ak vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMsa3 gc up ap vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMsb gc dn bp vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* discharge mirror, cascoded so that the copy sees the diode's V_DS
* 200 um2 a device holds the mirror ratio to 1.1% (sigma).
XMg g g vss vss sg13_lv_nmos w=2u l=100u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgc gc gc g vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm y g vss vss sg13_lv_nmos w=2u l=100u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMmc mp gc y vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* steer the mirror
* Feed the copy from vdd while charging, because a collapsed cascode drain
* takes a charge step out of vtri at each turn.
XMsm vtri dn mp vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMsd1 vdd up md vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMsd2 md up mp vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* park switch
XMpk vtri park vmid vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* wire loads
XCw1 vtri vss cparasitic c=5f
XCw2 ap vss cparasitic c=1f
XCw3 gc vss cparasitic c=1f
XCw4 mp vss cparasitic c=1f
XCw5 bp vss cparasitic c=1f
XCw6 ak vss cparasitic c=1f
XCw7 md vss cparasitic c=1f
.ends rutsine_osc
