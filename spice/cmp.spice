* rutsine comparator

.subckt rutsine_cmp vdd vss vtri vmid nb pb park off up dn phase

* tail 4 Iu
XMt1 s pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2 s pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt3 s pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt4 s pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pair, the gain cell's device twice a side
XMa1 dt vtri s vdd sg13_lv_pmos w=10u l=20u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMa2 dt vtri s vdd sg13_lv_pmos w=10u l=20u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMb1 dm vmid s vdd sg13_lv_pmos w=10u l=20u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMb2 dm vmid s vdd sg13_lv_pmos w=10u l=20u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* exchange switches, thin oxide, driven by the buffers
* While charging, D takes the vmid side and N the vtri side, and the sides
* change over while discharging. Thick-oxide switches cannot pass N at ss_cold.
XSd1 dm up d vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSn1 dt up n vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSd2 dt dn d vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSn2 dm dn n vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* The PMOS halves of the N switches keep the pair's N side saturated at
* ss_cold, where N sits near 0.58 V and the NMOS alone dropped 0.15 V. The
* pair device then went into triode, and its gate loaded vtri.
XSn1p dt dn n vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSn2p dm up n vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* diode D, 9 units
* One diode line serves both thresholds, so its mismatch moves them together
* and leaves their centre alone. Each unit is 48 um2 for the spread of x_pk,
* and W/L = 1/300 keeps the diode at 4 U_T at ff_hot.
XMd1 d d vss vss sg13_lv_nmos w=0.4u l=120u as=0.14p ad=0.14p ps=1.5u pd=1.5u
XMd2 d d vss vss sg13_lv_nmos w=0.4u l=120u as=0.14p ad=0.14p ps=1.5u pd=1.5u
XMd3 d d vss vss sg13_lv_nmos w=0.4u l=120u as=0.14p ad=0.14p ps=1.5u pd=1.5u
XMd4 d d vss vss sg13_lv_nmos w=0.4u l=120u as=0.14p ad=0.14p ps=1.5u pd=1.5u
XMd5 d d vss vss sg13_lv_nmos w=0.4u l=120u as=0.14p ad=0.14p ps=1.5u pd=1.5u
XMd6 d d vss vss sg13_lv_nmos w=0.4u l=120u as=0.14p ad=0.14p ps=1.5u pd=1.5u
XMd7 d d vss vss sg13_lv_nmos w=0.4u l=120u as=0.14p ad=0.14p ps=1.5u pd=1.5u
XMd8 d d vss vss sg13_lv_nmos w=0.4u l=120u as=0.14p ad=0.14p ps=1.5u pd=1.5u
XMd9 d d vss vss sg13_lv_nmos w=0.4u l=120u as=0.14p ad=0.14p ps=1.5u pd=1.5u

* copy K, 4 units 1.25% wider than D's, k = 2.22
* N falls once the N side's current drops below D's current over k, and the
* copy stays saturated throughout.
XMk1 n d vss vss sg13_lv_nmos w=0.405u l=120u as=0.14p ad=0.14p ps=1.51u pd=1.51u
XMk2 n d vss vss sg13_lv_nmos w=0.405u l=120u as=0.14p ad=0.14p ps=1.51u pd=1.51u
XMk3 n d vss vss sg13_lv_nmos w=0.405u l=120u as=0.14p ad=0.14p ps=1.51u pd=1.51u
XMk4 n d vss vss sg13_lv_nmos w=0.405u l=120u as=0.14p ad=0.14p ps=1.51u pd=1.51u

* clamp from N into D
* It holds N about V_D above the first stage's trip while the N side carries
* more than K takes, and returns the excess to D, so D carries 9/13 of the
* tail at all times and its slow line never has to follow the triangle. Its
* W/L of 4.6 keeps N low enough at ss_cold for the pair's N side to stay
* saturated.
XMcl n n d vss sg13_lv_nmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* first stage, u1 rises when N falls
XMf1 u1 pb vdd vdd sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The trip device is three parallel stacks of three 0.3 um by 0.13 um devices,
* the W/L of one, with nine times its area. A single one set the trip
* level on N with 20 mV of sigma, which spread the delay and x_pk.
XMf21a u1 n f1a vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMf21b f1a n f1b vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMf21c f1b n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMf22a u1 n f2a vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMf22b f2a n f2b vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMf22c f2b n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMf23a u1 n f3a vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMf23b f3a n f3b vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMf23c f3b n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMf3 u1 off vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* upper second stage, u2 low at the upper threshold
XMu1 u2 pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu2 u2 u1 ux vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMu3 ux eu vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMu4 u2 off vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* lower second stage, w2 low at the lower threshold
XMw1 w2 pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMw2 w2 u1 wx vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMw3 wx ew vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMw4 w2 off vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* enables
* Each second stage is enabled about 3 us after its own half of the period
* begins, once N has recovered from the turn. A state that does not match
* the triangle is then corrected at once, because the stage of the threshold
* already passed is enabled and N stays low.
XMe1 eus pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMe2 eu qd eus vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMe3 eu qd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMe4 eu off vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XCe1 eu vss cap_cmim w=6u l=6u
XMe5 ews pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMe6 ew qc ews vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMe7 ew qc vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMe8 ew off vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XCe2 ew vss cap_cmim w=6u l=6u

* latch, qc high while charging, park forces charging
* The second stages fall fast and rise slowly, and each slow rise arrives
* while the other input of its gate holds the output, so no gate conducts
* through. The logic is thick oxide for its power-down leakage.
XMc1 qc w2 vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMc2 qc qd vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMc3 qc w2 cx vss sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMc4 cx qd vss vss sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMq1 qh park vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMq2 qd u2 qh vdd sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMq3 qd qc qh vdd sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMq4 qd u2 qx vss sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMq5 qx qc vss vss sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMq6 qd park vss vss sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* buffer outputs
XMbu1 up qd vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMbu2 up qd vss vss sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMbd1 dn qc vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMbd2 dn qc vss vss sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMbp1 phase qd vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMbp2 phase qd vss vss sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* wire loads
* The second stages and the latch carry 10 fF, and the latch and buffers use
* l=1u, because faster edges stopped ngspice with a timestep too small.
XCw1 s vdd cparasitic c=3f
XCw2 dt vss cparasitic c=2f
XCw3 dm vss cparasitic c=2f
XCw4 d vss cparasitic c=2f
XCw5 n vss cparasitic c=2f
XCw6 u1 vss cparasitic c=1f
XCw7 u2 vss cparasitic c=10f
XCw8 w2 vss cparasitic c=10f
XCw9 ux vss cparasitic c=1f
XCw10 wx vss cparasitic c=1f
XCw11 eus vss cparasitic c=1f
XCw12 ews vss cparasitic c=1f
XCw13 eu vss cparasitic c=1f
XCw14 ew vss cparasitic c=1f
XCw15 qc vss cparasitic c=10f
XCw16 qd vss cparasitic c=10f
XCw17 cx vss cparasitic c=1f
XCw18 qh vss cparasitic c=1f
XCw19 qx vss cparasitic c=1f
XCw20 up vss cparasitic c=5f
XCw21 dn vss cparasitic c=5f
.ends rutsine_cmp
