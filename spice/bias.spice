* rutsine bias

* Units shared by every block
*   sink unit    sg13_lv_nmos w=0.5u l=25u, gate nb, source vss, carries Iu = 10 nA
*   source unit  sg13_lv_pmos w=1u l=5u, gate pb, source and well vdd, carries Iu
* The kit's long NMOS passes 10 nA per square at about 45 mV of V_GS, so the
* sink unit is 1/50 to keep its diode above 0.13 V at ff_hot.

.subckt rutsine_bias vdd vss iref en on off nb pb vmid rdy park

* buffer en
XMen1n off en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMen1p off en vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMen2n on off vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMen2p on off vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* connect iref; W/L = 1/4 leaks about 0.1 nA at ff_hot when open
XMsw d off iref vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sink line with follower boost
* The follower charges nb from 0 V at many times Iu and stops by itself once
* the reference unit takes the whole of iref.
XMref d nb vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMfh fdr off vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf fdr d nb vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfb nb nb vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnbo nb off vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdo d off vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* source line with follower boost
XMpn e nb vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpr e pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpf pfd e pb vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpft pfd on vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpfb pb pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpbo pb on vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMeo e on vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* vmid two source-unit V_SG below vdd, each diode in its own well
* The header opens the stack in power-down, where vmid is held at vss and the
* stack would otherwise pass hundreds of nA into the pull-down.
XMmh mh off vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMm1 m1 m1 mh mh sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm2 vmid vmid m1 m1 sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMmn vmid nb vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMmo vmid off vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XCm vmid vss cap_cmim w=18u l=18u

* bias-ready detector
* d sits in a narrow band only while the reference carries iref: above it
* while the pin's charge still flows in, below it while nb is too high and the
* reference sinks more than iref. u rises while d is below the band's low
* edge and the thick-oxide device on d conducts above its high edge, and
* either holds r at vss, so the hold capacitor only charges while the
* reference is near iref. The hold is about 40 us at tt.
XMun u d vss vss sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMup u pb vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMru r u vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMrp r pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrn1 r nb rn vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrn2 rn nb vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMro r off vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMrd r d vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCr r vss cap_cmim w=26u l=26u

* release the park
* The first stage is starved at Iu and its thick-oxide NMOS puts its threshold
* near half of vdd, because r crosses it slowly. park is held high in
* power-down.
XMr1n park r rf vss sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMr1f rf on vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMr1h rh pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr1p park r rh vdd sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMpko park on vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMr2n rdy park vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMr2p rdy park vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* wire loads
XCw1 nb vss cparasitic c=5f
XCw2 pb vss cparasitic c=5f
XCw3 vmid vss cparasitic c=5f
XCw4 on vss cparasitic c=5f
XCw5 off vss cparasitic c=5f
.ends rutsine_bias
