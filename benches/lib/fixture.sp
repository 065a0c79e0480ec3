* bench fixture

* Bench equipment, not part of the IP. Every bench takes its reference,
* enable driver and electrode load from here, so that the iref pin and iout
* see the same source and load in every run.

* reference source
* A 10 nA setting mirrored onto the iref pin by a PMOS of the kit, so that the
* pin sees a real compliance, with 3 pF of pad and wire on the pin unless a
* bench asks for another value.
.subckt bench_iref vsup out cpin=3p cset=100p
Iset set 0 10n
XMd set set vsup vsup sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo src set vsup vsup sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The source reaches the pin through 1 kohm of wiring, with 0.1 pF of its
* own. Tied straight to the pin's probe, it stopped ngspice with a timestep
* too small in the first nanoseconds at ss_cold, and the wire alone stopped
* it on the source's drain later in some runs.
Rsrc src out 1k
XCsrc src 0 cparasitic c=0.1p
XCpin out 0 cparasitic c={cpin}

* define the pin in power-down
* The source's own output resistance, which puts the floating pin at the
* bench supply in the operating point, as a long power-down leaves it, and
* adds under 10 pA at the pin's running voltage.
Rpin out vsup 100G

* filter the setting
* 100 pF by default. Without it ngspice stopped with a timestep too small on
* the setting node at ff_cold, and with 1 pF the cmp bench at ss_cold still
* stops in its first nanoseconds. From ngspice's transient fallback or after
* a supply ramp, 10 nA needs milliseconds to bring 100 pF down to the
* diode's level, so the operating point is given more steps below, and the
* startup bench, whose supply ramps from 0 V, asks for 1 pF: 10 nA then
* brings the setting down from the supply in about 40 us, as a reference
* that comes up with its supply would.
Cset set vsup {cset}
.ends bench_iref

* enable driver
* en follows the 0/1 control ctl at the bench supply, through 1 kohm. The
* control's own waveform gives the edges.
.subckt bench_enable ctl vsup en
Een enr 0 vol='v(ctl)*v(vsup)'
Ren enr en 1k
.ends bench_enable

* electrode load
* Two electrodes of 100 kohm in parallel with 20 nF, in series through 500 ohm
* of tissue, returning to 0.6 V. This is the body, not the IP, so its parts
* are ideal.
.subckt bench_load iout
Re1 iout m1 100k
Ce1 iout m1 20n
Rt m1 m2 500
Re2 m2 ret 100k
Ce2 m2 ret 20n
Vret ret 0 0.6
.ends bench_load

* operating point
* The whole circuit's operating point takes more than ngspice's default 100
* Newton steps at ss_cold; with 500 it converges there, so that every bench
* starts from its operating point and not from ngspice's transient fallback,
* which had left the bench source off and the sine bench without a tone.
.option itl1=500
