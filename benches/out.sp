* rutsine output stage: gain into the electrode load

.include lib/fixture.sp

Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Vctl ctl 0 pwl(0 0 5u 0 5.1u 1)
Xen ctl vsup en bench_enable
Vir irefm iref 0
Xsrc vsup irefm bench_iref
Xb vdd 0 iref en on off nb pb vmid rdy park rutsine_bias

* shaper outputs, Iu(2 +- z) through kit PMOS mirrors
Ia seta 0 pwl(0 20n 150u 20n 151u 23n 250u 23n 251u 17n 400u 17n)
Ib setb 0 pwl(0 20n 150u 20n 151u 17n 250u 17n 251u 23n 400u 23n)
XMad seta seta vsup vsup sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMao oa seta vsup vsup sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbd setb setb vsup vsup sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbo ob setb vsup vsup sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

Xout vdd 0 nb pb on oa ob iout rutsine_out
Viout iout load 0
Xload load bench_load

.control
save i(Viout) i(Vdd) v(oa) v(ob) v(iout)
tran 0.5u 350u
meas tran i_idle avg i(Viout) from=120u to=150u
meas tran i_plus avg i(Viout) from=220u to=250u
meas tran i_minus avg i(Viout) from=320u to=350u
meas tran idd avg i(Vdd) from=120u to=150u
meas tran oa_min min v(oa) from=120u to=350u
meas tran ob_min min v(ob) from=120u to=350u
let gain = (i_minus - i_plus)/12n
let offset_na = i_idle*1e9
let idd_na = -idd*1e9
print gain offset_na idd_na
.endc
