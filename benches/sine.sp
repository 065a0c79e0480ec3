* rutsine whole circuit: sine into the electrode load

.include ../spice/rutsine.spice
.include lib/bench_iref.sp
.include lib/electrodes.sp

* supplies and reference
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Xsrc vsup irefm bench_iref
Viref irefm iref 0

* enable at 20 us through 1 kohm, 100 ns edge
Ven enr 0 pwl(0 0 20u 0 20.1u {vdd})
Ren enr en 1k

Xdut vdd 0 iref en iout phase rutsine
XCph phase 0 cparasitic c=5f

* electrodes returning to 0.6 V
Viout iout load 0
Xload load ret electrodes
Vret ret 0 0.6

.control
save v(en) i(Viout) i(Vdd) i(Viref)
tran 0.2u 1.2m
linearize v(en) i(Viout) i(Vdd) i(Viref)
wrdata sine.dat v(en) i(Viout) i(Vdd) i(Viref)
.endc
