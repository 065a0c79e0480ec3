* rutsine core: 10 kHz THD of the drawn core

.include lib/fixture.sp
.include ../spice/bias.spice
.include ../spice/out.spice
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
echo "core: DC sweep for the input of x_pk 0.44"
dc Vdv -0.06 0.06 0.0025
let x = (i(Er6)-i(Er5))/(i(Er6)+i(Er5))
meas dc dv_pos find v(dv) when x=0.44
meas dc dv_neg find v(dv) when x=-0.44
let vamp = (dv_pos-dv_neg)/2
let amp_mv = vamp*1e3
print amp_mv
set vamp = "$&vamp"

echo "core: 10 kHz triangle of x_pk 0.44"
alter Vamp dc = $vamp
save i(Va) i(Vb) i(Er5) i(Er6) i(Vddc)
tran 0.1u 500u 0 0.1u
let dz = i(Va)-i(Vb)
let xt = (i(Er6)-i(Er5))/(i(Er6)+i(Er5))
meas tran idd avg i(Vddc) from=300u to=500u
meas tran x_pk max xt from=300u to=500u
let idd_core_na = -1e9*idd
print idd_core_na x_pk

echo "core: THD of oa - ob over the last two periods"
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
