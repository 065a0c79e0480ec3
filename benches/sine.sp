* rutsine whole circuit: sine into the electrode load

.include ../spice/rutsine.spice
.include lib/fixture.sp

* Tighten the charge tolerance for the control logic's edges. With the
* default, ngspice stopped with a timestep too small on the bench source at
* the enable or bias-ready edge at ss_cold, tt and ss_hot.
.option chgtol=1e-15

* supplies and reference
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Xsrc vsup irefm bench_iref
Viref irefm iref 0

* enable at 20 us and power down at 1.2 ms, 100 ns edges
Vctl ctl 0 pwl(0 0 20u 0 20.1u 1 1.2m 1 1.2001m 0)
Xen ctl vsup en bench_enable

Xdut vdd 0 iref en iout phase ready rutsine
XCph phase 0 cparasitic c=5f
XCrd ready 0 cparasitic c=10f

* electrode load
Viout iout load 0
Xload load bench_load

.control
save v(en) i(Viout) i(Vdd) i(Viref) v(xdut.rdy) v(phase) v(ready)
tran 0.2u 1.26m
linearize v(en) i(Viout) i(Vdd) i(Viref) v(xdut.rdy) v(phase) v(ready)
wrdata sine.dat v(en) i(Viout) i(Vdd) i(Viref)
wrdata ready.dat v(xdut.rdy) v(phase) v(ready) v(en)
.endc
