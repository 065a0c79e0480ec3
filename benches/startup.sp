* rutsine whole circuit: start-up from a supply ramp and from a short power-down

.include ../spice/rutsine.spice
.include lib/fixture.sp

* Tighten the charge tolerance for the control logic's edges. With the
* default, ngspice stopped with a timestep too small on the bench source at
* the enable or bias-ready edge at ss_cold, tt and ss_hot.
.option chgtol=1e-15

* supply ramp from 0 V in 10 us, in both cases
Vdd vdd 0 pwl(0 0 10u {vdd})
Vsup vsup 0 pwl(0 0 10u {vdd})
* The bench source's setting filter is 1 pF here, so that the source comes
* up with the supply ramp instead of milliseconds after it.
Xsrc vsup irefm bench_iref cset=1p
Viref irefm iref 0

* en tied to the supply in the ramp case, else driven from a 0/1 control
Vctl ctl 0 pwl(0 1 1m 1)
Xen ctl vsup en bench_enable

Xdut vdd 0 iref en iout phase ready rutsine
XCph phase 0 cparasitic c=5f
XCrd ready 0 cparasitic c=10f
Viout iout load 0
Xload load bench_load

.control
save v(vdd) v(en) v(phase) i(Viout) i(Vdd) i(Viref) v(xdut.rdy) v(ready)

* run the supply ramp with en high
tran 0.2u 800u
linearize v(vdd) i(Viout) i(Vdd) i(Viref) v(xdut.rdy) v(phase) v(ready) v(en)
wrdata startup_ramp.dat v(vdd) i(Viout) i(Vdd) i(Viref)
wrdata ready_ramp.dat v(xdut.rdy) v(phase) v(ready) v(en)

* find a top peak of the triangle (phase falls there) with en rising at 20 us
alter @vctl[pwl] = [ 0 0 20u 0 20.1u 1 ]
tran 0.2u 500u
meas tran t_peak when v(phase)=0.5 fall=1 td=330u

* drop en at that peak and raise it again 40 us later, within a period
let t_fall = t_peak + 0.1u
let t_low = t_peak + 40u
let t_rise = t_low + 0.1u
let t_stop = t_rise + 600u
alter @vctl[pwl] = [ 0 0 20u 0 20.1u 1 $&t_peak 1 $&t_fall 0 $&t_low 0 $&t_rise 1 ]
tran 0.2u $&t_stop
linearize v(en) i(Viout) i(Vdd) i(Viref) v(xdut.rdy) v(phase) v(ready)
wrdata startup_toggle.dat v(en) i(Viout) i(Vdd) i(Viref)
wrdata ready_toggle.dat v(xdut.rdy) v(phase) v(ready) v(en)
.endc
