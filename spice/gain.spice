* rutsine gain cell

.subckt rutsine_gain vdd vtri vmid pb d5 d6

* tail 2 Iu, two matched source units of 92 um2
* w=4.6u l=20u carries Iu at pb, as the w=1u l=5u unit does; the area keeps
* the tail within 0.6% of the S23 tail and the sinks (sigma).
XMt s pb vdd vdd sg13_lv_pmos w=9.2u l=20u ng=2 as=1.56p ad=1.56p ps=10.88u pd=10.88u

* pair, 200 um2 a device for the offset budget, wells on the quiet vdd rail
XMa d5 vtri s vdd sg13_lv_pmos w=10u l=20u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMb d6 vmid s vdd sg13_lv_pmos w=10u l=20u as=3.4p ad=3.4p ps=20.68u pd=20.68u

.ends rutsine_gain
