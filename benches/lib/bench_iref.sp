* bench reference source

* Bench equipment, not part of the IP: a 10 nA setting mirrored onto the
* iref pin by a PMOS of the kit, so that the pin sees a real compliance.
.subckt bench_iref vsup out
Iset set 0 10n
XMd set set vsup vsup sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo out set vsup vsup sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* filter the setting
* Without it ngspice can stop with a timestep too small on the setting node at
* a fast comparator edge.
Cset set vsup 1p
.ends bench_iref

