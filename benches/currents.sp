* rutsine supply current of each block while running

.include ../spice/core.spice
.include lib/fixture.sp

* one supply for each block, all at vdd
* Each supply reaches its block through 1 kohm with 10 pF of decoupling at
* the block, so that its source's current is a filtered one. Straight from
* the sources, ngspice stopped with a timestep too small on a supply's branch
* in the first nanoseconds, and through 10 ohm it had not finished after
* 16 minutes. The drop is under 0.3 mV, and the averages over 300 us are
* those of the blocks.
Vbias vbias_s 0 {vdd}
Rbias vbias_s vbias 1k
Cbias vbias 0 10p
Vosc vosc_s 0 {vdd}
Rosc vosc_s vosc 1k
Cosc vosc 0 10p
Vcmp vcmp_s 0 {vdd}
Rcmp vcmp_s vcmp 1k
Ccmp vcmp 0 10p
Vcore vcore_s 0 {vdd}
Rcore vcore_s vcore 1k
Ccore vcore 0 10p
Vout vout_s 0 {vdd}
Rout vout_s vout 1k
Cout vout 0 10p
Vsup vsup 0 {vdd}
Xsrc vsup irefm bench_iref
Viref irefm iref 0

* enable at 20 us
Vctl ctl 0 pwl(0 0 20u 0 20.1u 1)
Xen ctl vsup en bench_enable

* the blocks of the top level, wired as there
Xbias vbias 0 iref en on off nb pb vmid rdy park rutsine_bias
Xosc vosc 0 vtri vmid up dn park nb pb off rutsine_osc
Xcmp vcmp 0 vtri vmid nb pb park off up dn phase rutsine_cmp
Xcore vcore 0 vtri vmid nb pb off oa ob rutsine_core
Xout vout 0 nb pb on rdy oa ob iout rutsine_out
XCph phase 0 cparasitic c=5f
Xload iout bench_load

.control
save i(Vbias) i(Vosc) i(Vcmp) i(Vcore) i(Vout) i(Viref)
tran 0.2u 700u
meas tran ibias avg i(Vbias) from=400u to=700u
meas tran iosc avg i(Vosc) from=400u to=700u
meas tran icmp avg i(Vcmp) from=400u to=700u
meas tran icore avg i(Vcore) from=400u to=700u
meas tran iout avg i(Vout) from=400u to=700u
meas tran iiref avg i(Viref) from=400u to=700u
let bias_na = -1e9*ibias
let osc_na = -1e9*iosc
let cmp_na = -1e9*icmp
let core_na = -1e9*icore
let out_na = -1e9*iout
let iref_na = 1e9*iiref
let total_na = bias_na+osc_na+cmp_na+core_na+out_na+iref_na
print bias_na osc_na cmp_na core_na out_na iref_na total_na
.endc
