* rutsine output stage: gain, offset and distortion into the electrode load

.include lib/fixture.sp

* supplies, reference and enable, power-down at 1.12 ms
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Vctl ctl 0 pwl(0 0 5u 0 5.1u 1 1.12m 1 1.1201m 0)
Xen ctl vsup en bench_enable
Vir irefm iref 0
Xsrc vsup irefm bench_iref
Xb vsup 0 iref en on off nb pb vmid rdy park rutsine_bias

* drive oa and ob with Iu(2 +- z)
* The DC part is a pair of the shaper's own source units on pb, as in its
* tails, so the 2 Iu that the stage takes off follows the bias as it does in
* the circuit. The signal is a 3 nA step each way, then a 10 kHz sine of 3 nA.
* Both reach oa and ob through kit PMOS mirrors, which give the shaper's high
* source impedance. The bench's own devices carry no mismatch, so that the
* samples judge the stage alone.
XTa ta pb vsup vsup sg13_lv_pmos w=9.2u l=20u ng=2 mm_ok=0
Rta ta tv 1meg
Vta tv 0 0.2
Fa seta 0 Vta 1
Fb setb 0 Vta 1
Ia seta 0 pwl(0 0 450u 0 451u 3n 560u 3n 561u -3n 670u -3n 671u 0)
Ib setb 0 pwl(0 0 450u 0 451u -3n 560u -3n 561u 3n 670u 3n 671u 0)
Ias seta 0 sin(0 3n 10k 700u)
Ibs setb 0 sin(0 -3n 10k 700u)
XMad seta seta vsup vsup sg13_lv_pmos w=10u l=10u mm_ok=0
XMao oa seta vsup vsup sg13_lv_pmos w=10u l=10u mm_ok=0
XMbd setb setb vsup vsup sg13_lv_pmos w=10u l=10u mm_ok=0
XMbo ob setb vsup vsup sg13_lv_pmos w=10u l=10u mm_ok=0

Xout vdd 0 nb pb on rdy oa ob iout rutsine_out
Viout iout load 0
Xload load bench_load

.control
save i(Viout) i(Vdd) v(oa) v(ob) v(xout.nd) v(xout.run)
tran 0.2u 1.3m

* take gain and offset from the steps
meas tran i_idle avg i(Viout) from=400u to=450u
meas tran i_plus avg i(Viout) from=530u to=560u
meas tran i_minus avg i(Viout) from=640u to=670u
meas tran idd avg i(Vdd) from=400u to=450u
meas tran oa_idle avg v(oa) from=400u to=450u
meas tran ob_idle avg v(ob) from=400u to=450u
let gain = (i_minus - i_plus)/12n
let offset_na = i_idle*1e9
let idd_na = -idd*1e9
let node_mv = 1e3*min(oa_idle, ob_idle)

* time the release of the clamps from enable
meas tran t_run when v(xout.run)=0.5 rise=1
let release_us = (t_run - 5u)*1e6

* find the pull diode's lowest voltage over the sine
meas tran nd_min min v(xout.nd) from=800u to=1100u
let nd_mv = 1e3*nd_min

* take the supply in power-down
meas tran ioff avg i(Vdd) from=1.25m to=1.3m
let ioff_na = -ioff*1e9

* resample on a 0.2 us grid, as the sine bench does
* The enable edges couple a few femtocoulombs into iout within nanoseconds,
* which the grid does not resolve and the electrodes do not see.
linearize i(Viout)

* compare the excursions after enable and after power-down with the peak
meas tran on_max max i(Viout) from=5u to=400u
meas tran on_min min i(Viout) from=5u to=400u
meas tran off_max max i(Viout) from=1.12m to=1.3m
meas tran off_min min i(Viout) from=1.12m to=1.3m

* take the harmonics of three whole periods of the sine
let wf = 2*pi*1e4
let win = (time ge 800u) and (time lt 1100u)
let g = i(Viout)*win
let h1 = sqrt(mean(g*cos(wf*time))^2 + mean(g*sin(wf*time))^2)
let h2 = sqrt(mean(g*cos(2*wf*time))^2 + mean(g*sin(2*wf*time))^2)
let h3 = sqrt(mean(g*cos(3*wf*time))^2 + mean(g*sin(3*wf*time))^2)
let peak = 2*h1/mean(win)
let gain_10k = peak/6n
let h2_dbc = 20*log10(h2/h1)
let h3_dbc = 20*log10(h3/h1)
let on_ratio = max(abs(on_max - tran1.i_idle), abs(on_min - tran1.i_idle))/peak
let off_ratio = max(abs(off_max), abs(off_min))/peak

print tran1.gain tran1.offset_na tran1.idd_na tran1.node_mv tran1.nd_mv tran1.release_us tran1.ioff_na
print gain_10k h2_dbc h3_dbc on_ratio off_ratio
.endc
