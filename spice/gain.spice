* rutsine gain cell

.subckt rutsine_gain vdd vtri vmid pb d5 d6

* tail 2 Iu, two source units
XMt1 s pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2 s pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pair, 200 um2 a device for the offset budget, wells on the quiet vdd rail
XMa d5 vtri s vdd sg13_lv_pmos w=10u l=20u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMb d6 vmid s vdd sg13_lv_pmos w=10u l=20u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* wire loads
XCw1 s vdd cparasitic c=3f
XCw2 d5 vdd cparasitic c=3f
XCw3 d6 vdd cparasitic c=3f
.ends rutsine_gain
