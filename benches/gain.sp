* rutsine gain cell: x(v) at DC and at 10 kHz, loaded with the shaper

.include lib/fixture.sp
.include ../spice/gain.spice
.include ../spice/shaper.spice

* supplies, reference and bias
Vdd vdd 0 {vdd}
Vddg vddg 0 {vdd}
Vdds vdds 0 {vdd}
Vsup vsup 0 {vdd}
Vctl ctl 0 1
Xen ctl vsup en bench_enable
Xsrc vsup iref bench_iref
Xb vdd 0 iref en on off nb pb vmid rdy park rutsine_bias

* steer the operating point into the running state
* With en high from the start, the self-biased reference also has a state
* with almost no current, and the shaper one with D5 and D6 near the supply,
* which a lone operating point can find. The start-up from enable is judged
* by the bias and startup benches.
.nodeset v(nb)=0.2 v(pb)=0.88 v(iref)=0.43 v(xb.d)=0.32 v(d5)=0.52 v(d6)=0.52

* triangle about vmid, through the source impedance of the timing node
Vdv dv 0 0
Vamp amp 0 0
Vtu tu 0 pwl(0 0 200u 0 225u 1 275u -1 325u 1 375u -1 425u 1 475u -1 500u 0)
Et vsrc 0 vol='v(vmid)+v(dv)+v(amp)*v(tu)'
Rt vsrc vtri 100k
XCt vtri 0 cap_cmim w=36.5u l=36.5u

* gain cell, its drain currents read on the way into the shaper
Xg vddg vtri vmid pb g5 g6 rutsine_gain
V5 g5 d5 0
V6 g6 d6 0
Xs vdds 0 nb pb off d5 d6 oa ob rutsine_shaper

* output block with the electrode load, released
* Its bias-ready input is tied to on, because an operating point has no
* bias-ready, and a clamped stage would lift oa and ob to the supply.
Xout vdd 0 nb pb on on oa ob iout rutsine_out
Viout iout load 0
Xload load bench_load

.control
echo "gain: DC sweep of vtri about vmid"
dc Vdv -0.06 0.06 0.0025
let x = (i(V6)-i(V5))/(i(V6)+i(V5))
let ut = 1.380649e-23*($temp+273.15)/1.602176634e-19
meas dc x_m25 find x at=-0.0025
meas dc x_p25 find x at=0.0025
meas dc x_m50 find x at=-0.05
meas dc x_m25mv find x at=-0.025
meas dc x_p25mv find x at=0.025
meas dc x_p50 find x at=0.05
meas dc dv_pos find v(dv) when x=0.44
meas dc dv_neg find v(dv) when x=-0.44
let isum = i(V5)+i(V6)
meas dc itail find isum at=0
let x_slope = (x_p25-x_m25)/0.005
let n_pair = 1/(2*ut*x_slope)
let x_offset_mv = 1e3*(dv_pos+dv_neg)/2
let vamp = (dv_pos-dv_neg)/2
let vh_mv = 1e3*vamp
let tail_na = 1e9*itail
let idd_shaper_dc_na = -1e9*i(Vdds)[24]
print x_m50 x_m25mv x_p25mv x_p50 x_slope n_pair vh_mv x_offset_mv tail_na idd_shaper_dc_na
set vamp = "$&vamp"
set slope = "$&x_slope"

echo "gain: 10 kHz triangle of x_pk 0.44"
alter Vamp dc = $vamp
save i(V5) i(V6) i(Vdds) v(vtri) v(vmid)
tran 0.1u 500u 0 0.1u
let xt = (i(V6)-i(V5))/(i(V6)+i(V5))
let dvt = v(vtri)-v(vmid)
meas tran x_pk max xt from=300u to=500u
meas tran t_pk max_at xt from=300u to=500u
meas tran dv_at_pk find dvt at=t_pk
meas tran t_zero when dvt=0 rise=1 from=300u
meas tran x_zero find xt at=t_zero
meas tran idd avg i(Vdds) from=300u to=500u
let x_lag_us = -1e6*x_zero/($slope*4*$vamp/100u)
let idd_shaper_na = -1e9*idd
print x_pk x_zero x_lag_us idd_shaper_na
set dvpk = "$&dv_at_pk"
set xpk = "$&x_pk"

echo "gain: DC point at the 10 kHz peak"
alter Vamp dc = 0
alter Vdv dc = $dvpk
op
let x_dc_pk = (i(V6)-i(V5))/(i(V6)+i(V5))
let x_err_pct = 100*($xpk - x_dc_pk)/x_dc_pk
print x_dc_pk x_err_pct
.endc
