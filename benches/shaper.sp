* rutsine shaper: z(x) at DC and at 10 kHz, well swing and headroom

.include lib/fixture.sp
.include ../spice/core.spice
.include ../spice/gain.spice

* supplies, reference and bias
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vddr vddr 0 {vdd}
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
.nodeset v(nb)=0.2 v(pb)=0.88 v(iref)=0.43 v(xb.d)=0.32 v(xc.d5)=0.52 v(xc.d6)=0.52

* triangle about vmid, through the source impedance of the timing node
Vdv dv 0 0
Vamp amp 0 0
Vtu tu 0 pwl(0 0 200u 0 225u 1 275u -1 325u 1 375u -1 425u 1 475u -1 500u 0)
Et vsrc 0 vol='v(vmid)+v(dv)+v(amp)*v(tu)'
Rt vsrc vtri 100k
XCt vtri 0 cap_cmim w=36.5u l=36.5u

* device under test
Xc vddc 0 vtri vmid nb pb off oa ob rutsine_core

* replica gain cell on the same drain voltages, to read x
Xgr vddr vtri vmid pb r5 r6 rutsine_gain
Er5 r5s 0 xc.d5 0 1
Rr5 r5s r5 10k
Er6 r6s 0 xc.d6 0 1
Rr6 r6s r6 10k

* output block with the electrode load, released
* Its bias-ready input is tied to on, because an operating point has no
* bias-ready, and a clamped stage would lift oa and ob to the supply.
Va oa oal 0
Vb ob obl 0
Xout vdd 0 nb pb on on oal obl iout rutsine_out
Viout iout load 0
Xload load bench_load

.control
echo "shaper: DC sweep of vtri about vmid"
dc Vdv -0.06 0.06 0.0025
let x = (i(Er6)-i(Er5))/(i(Er6)+i(Er5))
let z = 2*(i(Va)-i(Vb))/(i(Va)+i(Vb))
let zi = (x-x^3)/(1+x^2)
let ze = z-zi
let inside = abs(x) le 0.5
let zea = abs(ze)*inside
meas dc z_err_max max zea
meas dc dv_zero find v(dv) when z=0
meas dc dv_pos find v(dv) when x=0.44
meas dc dv_neg find v(dv) when x=-0.44
meas dc x_a find x at=-0.0125
meas dc z_a find z at=-0.0125
meas dc x_b find x at=0.0125
meas dc z_b find z at=0.0125
meas dc x_c find x at=0.025
meas dc z_c find z at=0.025
meas dc x_d find x at=0.0375
meas dc z_d find z at=0.0375
meas dc x_e find x at=0.05
meas dc z_e find z at=0.05
let z_err_a = z_a-(x_a-x_a^3)/(1+x_a^2)
let z_err_e = z_e-(x_e-x_e^3)/(1+x_e^2)
let vamp = (dv_pos-dv_neg)/2
let amp_mv = vamp*1e3
let zero_mv = 1e3*dv_zero
print zero_mv z_err_max z_err_a z_err_e x_a z_a x_b z_b x_c z_c x_d z_d x_e z_e amp_mv
set vamp = "$&vamp"

echo "shaper: quasi-static triangle of x_pk 0.44"
let dstep = $vamp/20
let dlo = -$vamp+dstep/2
let dhi = $vamp
dc Vdv $&dlo $&dhi $&dstep
let f = i(Va)-i(Vb)
let th = (pi/2)*v(dv)/$vamp
let h1 = abs(mean(f*sin(th)))
let hsum = 0
foreach h 2 4 6 8
  let hsum = hsum+mean(f*cos($h*th))^2
end
foreach h 3 5 7 9
  let hsum = hsum+mean(f*sin($h*th))^2
end
let thd_dc_dbc = 10*log10(hsum/h1^2)
meas dc zdc_pk max f
print thd_dc_dbc
set zdc_pk = "$&zdc_pk"

echo "shaper: 10 kHz triangle of x_pk 0.44"
alter Vamp dc = $vamp
save i(Va) i(Vb) i(Er5) i(Er6) i(Vddc) v(xc.d5) v(xc.d6) v(xc.xg.s) v(xc.xs.wa) v(xc.xs.wb) v(xc.xs.vs)
tran 0.1u 500u 0 0.1u
let dz = i(Va)-i(Vb)
let xt = (i(Er6)-i(Er5))/(i(Er6)+i(Er5))
let wa = v(xc.xs.wa)-v(xc.xs.vs)
let wb = v(xc.xs.wb)-v(xc.xs.vs)
let sink = v(xc.d5)*(v(xc.d5) lt v(xc.d6))+v(xc.d6)*(v(xc.d6) le v(xc.d5))
let dhigh = v(xc.d5)*(v(xc.d5) gt v(xc.d6))+v(xc.d6)*(v(xc.d6) ge v(xc.d5))
let pair = v(xc.xg.s)-dhigh
meas tran idd avg i(Vddc) from=300u to=500u
meas tran wa_max max wa from=300u to=500u
meas tran wa_min min wa from=300u to=500u
meas tran wb_max max wb from=300u to=500u
meas tran wb_min min wb from=300u to=500u
meas tran sink_min min sink from=300u to=500u
meas tran pair_min min pair from=300u to=500u
meas tran x_pk max xt from=300u to=500u
meas tran z10_pk max dz from=300u to=500u
let well_max_mv = 1e3*(wa_max*(wa_max ge wb_max)+wb_max*(wb_max gt wa_max))
let well_min_mv = 1e3*(wa_min*(wa_min le wb_min)+wb_min*(wb_min lt wa_min))
let sink_vds_mv = 1e3*sink_min
let pair_vsd_mv = 1e3*pair_min
let idd_core_na = -1e9*idd
let amp_ratio = z10_pk/$zdc_pk
print well_max_mv well_min_mv sink_vds_mv pair_vsd_mv idd_core_na amp_ratio x_pk

linearize dz
let wf = 2*pi*1e4
let win = time ge 300u
let g = dz*win
let h1 = sqrt(mean(g*cos(wf*time))^2+mean(g*sin(wf*time))^2)
let hsum = 0
foreach h 2 3 4 5 6 7 8 9
  let hsum = hsum+mean(g*cos($h*wf*time))^2+mean(g*sin($h*wf*time))^2
end
let thd_dbc = 10*log10(hsum/h1^2)

print thd_dbc
.endc
