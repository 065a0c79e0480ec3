* rutsine whole circuit: supply current with enable low

.include ../spice/rutsine.spice
.include lib/fixture.sp

Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Xsrc vsup irefm bench_iref
Viref irefm iref 0

* run for 200 us, then power down through a real edge
Vctl ctl 0 pwl(0 0 20u 0 20.1u 1 220u 1 220.1u 0)
Xen ctl vsup en bench_enable

Xdut vdd 0 iref en iout phase rutsine
XCph phase 0 cparasitic c=5f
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
