* rutsine output stage

.subckt rutsine_out vdd vss nb pb on rdy oa ob iout

* local enable
* down is high in power-down, and clamp until enable, bias-ready and the
* settling timer below all hold. Thick-oxide NMOS throughout, because a
* thin-oxide one leaks about 2 nA when off at ff_hot, and thick-oxide PMOS
* wherever a gate sits at vss while off, because thin oxide there passes
* about 0.2 nA per um2 of gate leakage at ff_hot.
XLdn down on vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLdp down on vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLc1 clamp on lc1 vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLc2 lc1 rdy lc2 vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLc3 lc2 settled vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLc4 clamp on vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLc5 clamp rdy vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLc6 clamp settled vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLun run clamp vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLup run clamp vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* settling timer, 80 us from enable at tt (60 us to 170 us over the corners)
* The lines overshoot for about 10 us after enable and settle over tens of
* microseconds, and bias-ready can come before that. A source unit charges
* 1 pF to the trip point, so the timer runs at the rate at which the lines
* settle. The long thick-oxide PMOS caps the charge current at 1 to 4 times
* Iu while the lines overshoot. A thin-oxide limiter would pass about 10 nA
* of gate leakage at this V_GS.
XTu tc pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTl ramp down tc vdd sg13_hv_pmos w=0.3u l=70u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTt tc on vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTr ramp down vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCt ramp vss cap_cmim w=25.8u l=25.8u

* trip once the ramp sinks Iu; the pull-up opens behind it, so no current
* stays on
XTd trip ramp vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTp1 tp pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTp2 trip settled tp vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTp3 trip on vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTon settled trip vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTop settled trip vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sink line, Iu from one of the shaper's source units
* The stage takes 2 Iu off oa and ob with copies of this line, so the copies
* follow the D5 and D6 sinks, which set the DC of oa and ob. The diode and
* the copies are stacks of sixteen of the shaper's 2 um by 6.25 um finger, at
* twice the shaper's current per finger. That gives the line about the
* shaper's gate area per nA, so both lines settle alike after enable.
XPs line pb vdd vdd sg13_lv_pmos w=4.6u l=20u as=1.564p ad=1.564p ps=9.88u pd=9.88u
XNl00 line line l1 vss sg13_lv_nmos w=2u l=6.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNl01 l1 line l2 vss sg13_lv_nmos w=2u l=6.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNl02 l2 line l3 vss sg13_lv_nmos w=2u l=6.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNl03 l3 line l4 vss sg13_lv_nmos w=2u l=6.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNl04 l4 line l5 vss sg13_lv_nmos w=2u l=6.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNl05 l5 line l6 vss sg13_lv_nmos w=2u l=6.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNl06 l6 line l7 vss sg13_lv_nmos w=2u l=6.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNl07 l7 line l8 vss sg13_lv_nmos w=2u l=6.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNl08 l8 line l9 vss sg13_lv_nmos w=2u l=6.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNl09 l9 line l10 vss sg13_lv_nmos w=2u l=6.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNl10 l10 line l11 vss sg13_lv_nmos w=2u l=6.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNl11 l11 line l12 vss sg13_lv_nmos w=2u l=6.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNl12 l12 line l13 vss sg13_lv_nmos w=2u l=6.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNl13 l13 line l14 vss sg13_lv_nmos w=2u l=6.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNl14 l14 line l15 vss sg13_lv_nmos w=2u l=6.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNl15 l15 line vss vss sg13_lv_nmos w=2u l=6.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNlo line down vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* A and B sinks, 2 Iu each, 400 um2 for 0.12 nA (sigma, Pelgrom)
XSa00 oa line a1 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSa01 a1 line a2 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSa02 a2 line a3 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSa03 a3 line a4 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSa04 a4 line a5 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSa05 a5 line a6 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSa06 a6 line a7 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSa07 a7 line a8 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSa08 a8 line a9 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSa09 a9 line a10 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSa10 a10 line a11 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSa11 a11 line a12 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSa12 a12 line a13 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSa13 a13 line a14 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSa14 a14 line a15 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSa15 a15 line vss vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSb00 ob line b1 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSb01 b1 line b2 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSb02 b2 line b3 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSb03 b3 line b4 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSb04 b4 line b5 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSb05 b5 line b6 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSb06 b6 line b7 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSb07 b7 line b8 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSb08 b8 line b9 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSb09 b9 line b10 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSb10 b10 line b11 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSb11 b11 line b12 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSb12 b12 line b13 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSb13 b13 line b14 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSb14 b14 line b15 vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSb15 b15 line vss vss sg13_lv_nmos w=4u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Iq sinks, 0.55 Iu each
* 110 um2 keeps each to 0.06 nA (sigma, Pelgrom). Every stack has the line's
* 6.25 um length, because the long thin-oxide NMOS's threshold falls with
* length, and a stack of four 25 um devices carried 1.8 times the current
* of its ratio.
XQa00 oa line qa1 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQa01 qa1 line qa2 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQa02 qa2 line qa3 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQa03 qa3 line qa4 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQa04 qa4 line qa5 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQa05 qa5 line qa6 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQa06 qa6 line qa7 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQa07 qa7 line qa8 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQa08 qa8 line qa9 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQa09 qa9 line qa10 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQa10 qa10 line qa11 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQa11 qa11 line qa12 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQa12 qa12 line qa13 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQa13 qa13 line qa14 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQa14 qa14 line qa15 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQa15 qa15 line vss vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQb00 ob line qb1 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQb01 qb1 line qb2 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQb02 qb2 line qb3 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQb03 qb3 line qb4 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQb04 qb4 line qb5 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQb05 qb5 line qb6 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQb06 qb6 line qb7 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQb07 qb7 line qb8 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQb08 qb8 line qb9 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQb09 qb9 line qb10 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQb10 qb10 line qb11 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQb11 qb11 line qb12 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQb12 qb12 line qb13 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQb13 qb13 line qb14 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQb14 qb14 line qb15 vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XQb15 qb15 line vss vss sg13_lv_nmos w=1.1u l=6.25u as=0.374p ad=0.374p ps=2.88u pd=2.88u

* hold A and B down in power-down, where nothing else defines them
XAo oa down vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBo ob down vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* cascode bias, Iu/6 from a stack of six sink units
* pcas sits two PMOS V_SG below vdd at the cascodes' current per square, so
* the push and pull copies keep one V_SG (0.13 V at ff_hot to 0.3 V at
* ss_cold) across them, where a fixed gate would not follow vdd. The copy
* of that current into two thick-oxide diodes sets ncas, one cascode V_GS
* above the level that holds A and B at 0.3 V to 0.44 V.
XBr00 pcas nb r1 vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBr01 r1 nb r2 vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBr02 r2 nb r3 vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBr03 r3 nb r4 vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBr04 r4 nb r5 vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBr05 r5 nb vss vss sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBp1 ptop ptop vdd vdd sg13_lv_pmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBp2 pcas pcas ptop vdd sg13_lv_pmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBc ncas ptop vdd vdd sg13_lv_pmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBh1 ncas ncas nlevel vss sg13_hv_nmos w=1u l=1.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBh2 nlevel nlevel vss vss sg13_hv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XBo1 ptop on vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBo2 pcas on vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBo3 ncas down vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBo4 nlevel down vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Ground the sink stack in power-down. Left floating between vdd and vss,
* its five inner nodes rest on leakage alone and the operating point
* fails to converge at ss_cold.
XBo5 r1 down vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* A and B cascodes, thick oxide, which leaks nothing in power-down
XKa ga ncas oa vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKb gb ncas ob vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* remainder diodes, Iq - Iu z at A and Iq + Iu z at B
* The unit is 2.5 um by 7 um, 17.5 um2 in weak inversion. B's diode is two
* units, so that its 2:4 mirror into the pull matches to 1.3% (sigma).
XDa ga ga vdd vdd sg13_lv_pmos w=2.5u l=7u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XDb gb gb vdd vdd sg13_lv_pmos w=5u l=7u ng=2 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XCa ga run vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCb gb run vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* lag match on the push line
* The pull lags through its NMOS stage as well, and H2 cancels only when the
* push lags as much. Of 0.45, 0.5, 0.55 and 0.6 pF on ga, 0.5 pF gives the
* lowest H2 at the worst corner (out bench). The slow corners would take less
* and the fast ones more, because the NMOS stage's lag moves more than the
* PMOS mirrors' over process.
XCpad ga vdd cap_cmim w=18.3u l=18.3u

* push, seven units of A's diode, 1.6% (sigma)
XPu push ga vdd vdd sg13_lv_pmos w=17.5u l=7u ng=7 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XPuc iout pcas push vdd sg13_lv_pmos w=7u l=1u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XPuo push on vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* pull, four units of B's diode into an NMOS diode, 2 Iq + 2 Iu z
XPq pull gb vdd vdd sg13_lv_pmos w=10u l=7u ng=4 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XPqc nc pcas pull vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPqo pull on vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* NMOS 2:7 with a cascoded diode
* The diode is two fingers of 0.25 um by 70 um, W/L 1/140, which keeps it
* above 4 U_T at ff_hot at the sine's trough, and its 2:7 mirror matches
* to 1.3% (sigma), so the pull path holds 1.8%. The cascode diode on top
* holds the copies' drain at the diode's own voltage, because a long
* thin-oxide NMOS gained 28% from 0.17 V to 0.9 V of V_DS.
XNcd nc nc nd vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNd nd nd vss vss sg13_lv_nmos w=0.5u l=70u ng=2 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XNo no nd vss vss sg13_lv_nmos w=1.75u l=70u ng=7 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XNoc iout nc no vss sg13_lv_nmos w=7u l=1u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCn1 nd clamp vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCn2 nc clamp vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
XCw1 oa vss cparasitic c=5f
XCw2 ob vss cparasitic c=5f
XCw3 ga vss cparasitic c=5f
XCw4 gb vss cparasitic c=5f
XCw5 nd vss cparasitic c=5f
XCw6 iout vss cparasitic c=10f
XCw7 trip vss cparasitic c=2f
XCw8 settled vss cparasitic c=2f
XCw9 clamp vss cparasitic c=5f
XCw10 run vss cparasitic c=5f
.ends rutsine_out
