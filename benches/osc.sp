* rutsine oscillator: charge against discharge slope and slope over the swing

.include lib/fixture.sp
.include ../spice/gain.spice
.include ../spice/shaper.spice

* supplies
Vdd vdd 0 {vdd}
* The oscillator's supply reaches it through 10 ohm with 10 pF of
* decoupling, so that its source's current is a filtered one. Straight from
* the source, ngspice stopped with a timestep too small on its branch at
* ss_cold. The average current is unchanged.
Vddo vddo_s 0 {vdd}
Rddo vddo_s vddo 10
Cddo vddo 0 10p
Vsup vsup 0 {vdd}

* reference and enable
Vctl ctl 0 pwl(0 0 1u 0 1.1u 1)
Xen ctl vsup en bench_enable
Vir irefm iref 0
Xsrc vsup irefm bench_iref
Xb vdd 0 iref en on off nb pb vmid rdy park rutsine_bias

* oscillator driven by the comparator, gain cell and shaper as the timing
* node's load
Xo vddo 0 vtri vmid up dn park nb pb off rutsine_osc
Xc vdd 0 vtri vmid nb pb park off up dn phase rutsine_cmp
XCph phase 0 cparasitic c=5f
Xg vdd vtri vmid pb s5 s6 rutsine_gain
Xs vdd 0 nb pb off s5 s6 oa ob rutsine_shaper
Xout vdd 0 nb pb on rdy oa ob iout rutsine_out
Xload iout bench_load

.control
save v(vtri) v(vmid) v(up) v(dn) i(vddo)
tran 0.1u 600u
let vd = v(vtri)-v(vmid)

* find a rising and a falling ramp after the start
meas tran tu when v(up)=0.6 rise=1 td=300u
meas tran tf when v(dn)=0.6 rise=1 td=$&tu
meas tran tu2 when v(up)=0.6 rise=2 td=300u

* time each ramp at -18 mV, 0 and +18 mV about vmid
meas tran r1 when vd=-0.018 rise=1 td=$&tu
meas tran r2 when vd=0 rise=1 td=$&tu
meas tran r3 when vd=0.018 rise=1 td=$&tu
meas tran f1 when vd=0.018 fall=1 td=$&tf
meas tran f2 when vd=0 fall=1 td=$&tf
meas tran f3 when vd=-0.018 fall=1 td=$&tf
meas tran vr1 find v(vtri) at=$&r1
meas tran vr2 find v(vtri) at=$&r2
meas tran vr3 find v(vtri) at=$&r3
meas tran vf1 find v(vtri) at=$&f1
meas tran vf2 find v(vtri) at=$&f2
meas tran vf3 find v(vtri) at=$&f3

* measure the ripple on vmid over the period
meas tran vmid_max max v(vmid) from=$&tu to=$&tu2
meas tran vmid_min min v(vmid) from=$&tu to=$&tu2
meas tran iosc avg i(vddo) from=$&tu to=$&tu2

* slopes of vtri in V/s, each half of each ramp
let rise_lo = (vr2-vr1)/(r2-r1)
let rise_hi = (vr3-vr2)/(r3-r2)
let fall_hi = (vf1-vf2)/(f2-f1)
let fall_lo = (vf2-vf3)/(f3-f2)
let slope_ratio = (rise_lo+rise_hi)/(fall_lo+fall_hi)
let rise_change_pct = 200*(rise_hi-rise_lo)/(rise_hi+rise_lo)
let fall_change_pct = 200*(fall_hi-fall_lo)/(fall_hi+fall_lo)
let rise_mv_us = (rise_lo+rise_hi)/2e3
let fall_mv_us = (fall_lo+fall_hi)/2e3
let vmid_pp_mv = (vmid_max-vmid_min)*1e3
let iosc_na = -iosc*1e9
print slope_ratio rise_change_pct fall_change_pct rise_mv_us fall_mv_us vmid_pp_mv iosc_na
.endc
