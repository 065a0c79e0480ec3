* rutsine model: the whole circuit on transistors, as in the sine bench

.include ../../spice/rutsine.spice
.include ../lib/fixture.sp

* Tighten the charge tolerance for the control logic's edges, as the sine
* bench does.
.option chgtol=1e-15

* supplies and reference
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Xsrc vsup irefm bench_iref
Viref irefm iref 0

* enable at 20 us, 100 ns edge
Vctl ctl 0 pwl(0 0 20u 0 20.1u 1)
Xen ctl vsup en bench_enable

Xdut vdd 0 iref en iout phase ready rutsine
XCph phase 0 cparasitic c=5f
XCrd ready 0 cparasitic c=10f

* electrode load
Viout iout load 0
Xload load bench_load

.control
save v(en) i(Viout) i(Vdd) i(Viref)
tran 0.2u 860u
linearize v(en) i(Viout) i(Vdd) i(Viref)
wrdata circuit.dat v(en) i(Viout) i(Vdd) i(Viref)
.endc
