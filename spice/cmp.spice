* rutsine comparator

.subckt rutsine_cmp vdd vss vtri vmid nb pb park off up dn phase

* tail 4 Iu
XMt1 s pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2 s pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt3 s pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt4 s pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pair, the gain cell's device twice a side, wells on vdd
* One device of each side feeds its diode load, the other its detector.
XMa1 da vtri s vdd sg13_lv_pmos w=10u l=20u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMa2 lo vtri s vdd sg13_lv_pmos w=10u l=20u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMb1 db vmid s vdd sg13_lv_pmos w=10u l=20u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMb2 hi vmid s vdd sg13_lv_pmos w=10u l=20u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* diode loads
* Units of W/L = 1/50 keep the diode near 4 U_T at ff_hot. Keep the diode line
* small, because its lag behind the falling current adds to t_d.
XMda da da vss vss sg13_lv_nmos w=0.3u l=15u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMdb db db vss vss sg13_lv_nmos w=0.3u l=15u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* ratioed loads, k = 2 + 1/5 in identical units
* Do not ratio by width: the narrow-width effect moves k over the corners.
XMh1 hi da vss vss sg13_lv_nmos w=0.3u l=15u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMh2 hi da vss vss sg13_lv_nmos w=0.3u l=15u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMh3 hi da h3 vss sg13_lv_nmos w=0.3u l=15u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMh4 h3 da h4 vss sg13_lv_nmos w=0.3u l=15u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMh5 h4 da h5 vss sg13_lv_nmos w=0.3u l=15u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMh6 h5 da h6 vss sg13_lv_nmos w=0.3u l=15u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMh7 h6 da vss vss sg13_lv_nmos w=0.3u l=15u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMl1 lo db vss vss sg13_lv_nmos w=0.3u l=15u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMl2 lo db vss vss sg13_lv_nmos w=0.3u l=15u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMl3 lo db l3 vss sg13_lv_nmos w=0.3u l=15u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMl4 l3 db l4 vss sg13_lv_nmos w=0.3u l=15u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMl5 l4 db l5 vss sg13_lv_nmos w=0.3u l=15u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMl6 l5 db l6 vss sg13_lv_nmos w=0.3u l=15u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMl7 l6 db vss vss sg13_lv_nmos w=0.3u l=15u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* upper detector
* The first stage is starved at Iu/2 and the second sinks Iu, so the slow
* detector node never drives a gate that can draw more than Iu.
XMu1p u1 pb vdd vdd sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu1n u1 hi vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMu1o u1 off vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMu2h u2h park vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMu2p u2 u1 u2h vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMu2n u2 nb vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMu2k u2 park vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* lower detector, forced by park
XMw1p w1 pb vdd vdd sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMw1n w1 lo vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMw1k w1 park vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMw2p w2 w1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMw2n w2 nb vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* latch, qc high while charging
* The latch and the second stages use l=0.5u with a few fF on their nodes,
* because faster nodes made ngspice flip the latch early or stop at the flip.
* Both detector outputs rise fast and fall slowly. Each slow fall arrives
* while the other NOR input is high, so the latch draws no crowbar current.
XMc1 qcm u2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMc2 qc qd qcm vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMc3 qc u2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMc4 qc qd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMd1 qdm w2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMd2 qd qc qdm vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMd3 qd w2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMd4 qd qc vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* buffer outputs
XMup up qd vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMun up qd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMdp dn qc vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMdn dn qc vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMpp phase qd vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMpn phase qd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* wire loads
XCw1 s vdd cparasitic c=3f
XCw2 hi vss cparasitic c=2f
XCw3 lo vss cparasitic c=2f
XCw4 da vss cparasitic c=1f
XCw5 db vss cparasitic c=1f
XCw6 u1 vss cparasitic c=1f
XCw7 w1 vss cparasitic c=1f
XCw8 u2 vss cparasitic c=10f
XCw9 w2 vss cparasitic c=10f
XCw10 qc vss cparasitic c=5f
XCw11 qd vss cparasitic c=5f
XCw12 qcm vss cparasitic c=1f
XCw13 qdm vss cparasitic c=1f
XCw14 u2h vss cparasitic c=1f
.ends rutsine_cmp
