* rutsine whole circuit: supply current with enable low

.include ../spice/rutsine.spice
.include lib/fixture.sp

* Tighten the charge tolerance for the control logic's edges. With the
* default, ngspice stopped with a timestep too small on the bench source at
* the enable or bias-ready edge at ss_cold, tt and ss_hot.
.option chgtol=1e-15

Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Xsrc vsup irefm bench_iref
Viref irefm iref 0

* run for 200 us, then power down through a real edge
Vctl ctl 0 pwl(0 0 20u 0 20.1u 1 220u 1 220.1u 0)
Xen ctl vsup en bench_enable

Xdut vdd 0 iref en iout phase ready rutsine
XCph phase 0 cparasitic c=5f
XCrd ready 0 cparasitic c=10f
Viout iout load 0
Xload load bench_load

.control
save i(Vdd) i(Viref) i(Viout)
tran 0.2u 500u
meas tran ivdd avg i(Vdd) from=400u to=500u
meas tran iiref avg i(Viref) from=400u to=500u
meas tran iiout avg i(Viout) from=400u to=500u
let ioff_na = (iiref - ivdd)*1e9
let iout_off_na = iiout*1e9
print ioff_na iout_off_na
.endc
