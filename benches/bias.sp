* rutsine bias: line settling and bias-ready time

.include lib/fixture.sp

Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Vctl ctl 0 pwl(0 0 20u 0 20.1u 1)
Xen ctl vsup en bench_enable
Vir irefm iref 0
Xsrc vsup irefm bench_iref

Xb vdd 0 iref en on off nb pb vmid rdy park rutsine_bias

* loads standing in for the gate lines of the other blocks
XCnb nb 0 cparasitic c=2p
XCpb pb vdd cparasitic c=2p
XCvm vmid 0 cparasitic c=0.2p

.control
save v(en) v(rdy) v(nb) v(pb) v(vmid) i(Vdd) i(Vir)
tran 0.2u 200u
meas tran t_en when v(en)=0.6 rise=1
meas tran t_rdy when v(rdy)=0.6 rise=1
meas tran nb_end find v(nb) at=199u
meas tran pb_end find v(pb) at=199u
meas tran vmid_end find v(vmid) at=199u
meas tran iref_end find i(Vir) at=199u
meas tran ivdd avg i(Vdd) from=150u to=199u
let nb95 = 0.95*nb_end
meas tran t_nb when v(nb)=$&nb95 rise=1
let rdy_us = (t_rdy-t_en)*1e6
let nb_us = (t_nb-t_en)*1e6
let idd_na = -ivdd*1e9
print rdy_us nb_us idd_na
.endc
