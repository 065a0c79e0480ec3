* rutsine model: gain cell, shaper and output stage at DC, well lag and charge currents

.include ../lib/fixture.sp
.include ../../spice/core.spice
.include ../../spice/gain.spice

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
* With en high from the start, the reference and the shaper also have a
* state with almost no current, which a lone operating point can find.
.nodeset v(nb)=0.2 v(pb)=0.88 v(iref)=0.43 v(xb.d)=0.32 v(xc.d5)=0.52 v(xc.d6)=0.52

* input about vmid, through the source impedance of the timing node
Vdv dv 0 0 ac 0
Et vsrc 0 vol='v(vmid)+v(dv)'
Rt vsrc vtri 100k
XCt vtri 0 cap_cmim w=36.5u l=36.5u

* core, a replica gain cell on its drain voltages to read x
Xc vddc 0 vtri vmid nb pb off oa ob rutsine_core
Xgr vddr vtri vmid pb r5 r6 rutsine_gain
Er5 r5s 0 xc.d5 0 1
Rr5 r5s r5 10k
Er6 r6s 0 xc.d6 0 1
Rr6 r6s r6 10k

* output stage into the electrode load, released
* Its bias-ready input is tied to on, because an operating point has no
* bias-ready, and a clamped stage would lift oa and ob to the supply.
Va oa oal 0
Vb ob obl 0
Xout vdd 0 nb pb on on oal obl iout rutsine_out
Viout iout load 0
Xload load bench_load

* oscillator with its timing node held at vmid and its switches driven
* The comparator's gates draw no current at DC, so the current into the
* holding source is the charge or discharge current.
Vpark park0 0 0
Vsel sel 0 1
Eup up0 0 vol='v(sel)*v(vsup)'
Edn dn0 0 vol='(1-v(sel))*v(vsup)'
Eto tos 0 vmid 0 1
Vto tos vto 0
Xo vdd 0 vto vmid up0 dn0 park0 nb pb off rutsine_osc

.control
* Run the AC at x of about -0.15 and +0.15, each from its own operating
* point. At x = 0 a lone operating point found a state with no small-signal
* gain in the core at some supplies.
echo "model transfer: small-signal lag of the wells and the output stage"
alter Vdv acmag = 1
foreach point -0.01 0.01
  alter Vdv dc = $point
  ac dec 20 1k 1meg
  let hw = (i(Va)-i(Vb))/v(vtri)
  let ho = -i(Viout)/(i(Va)-i(Vb))
  let pw = 180/pi*cph(hw/hw[0])
  let po = 180/pi*cph(ho/ho[0])
  meas ac pw_10k find pw at=10k
  meas ac po_10k find po at=10k
  let gm_ac_ns = 1e9*mag(hw[0])
  print pw_10k po_10k gm_ac_ns
end
alter Vdv acmag = 0
alter Vdv dc = 0

* single poles with the phase of each at 10 kHz, the mean of both sides
* The wells' response is no single pole, but this one keeps their phase at
* 30 kHz within about 2 degrees at tt.
let f_well_khz = 10/tan(-(ac1.pw_10k+ac2.pw_10k)/2*pi/180)
let f_out_khz = 10/tan(-(ac1.po_10k+ac2.po_10k)/2*pi/180)
let gm_lo_ns = ac1.gm_ac_ns
let gm_hi_ns = ac2.gm_ac_ns
print f_well_khz f_out_khz gm_lo_ns gm_hi_ns

echo "model transfer: DC sweep of vtri about vmid"
dc Vdv -0.06 0.06 0.0025
let x = (i(Er6)-i(Er5))/(i(Er6)+i(Er5))
let dz = i(Va)-i(Vb)
meas dc dv_pos find v(dv) when x=0.44
meas dc dv_neg find v(dv) when x=-0.44
meas dc dz_pos find dz when x=0.44
meas dc dz_neg find dz when x=-0.44
meas dc io_pos find i(Viout) when x=0.44
meas dc io_neg find i(Viout) when x=-0.44
meas dc dz_m1 find dz at=-0.0125
meas dc dz_m0 find dz at=-0.0075
meas dc dz_p0 find dz at=0.0075
meas dc dz_p1 find dz at=0.0125

* scale and offset of x = tanh((dv - v_os) / v_s) at |x| = 0.44, the unit
* current from oa - ob = 2 Iu z there, and the output gain iout = -G (oa - ob)
* Take the offset from the two ends too, because near x = 0 the sweep's
* solution jumps at some supplies and temperatures.
let z44 = (0.44-0.44^3)/(1+0.44^2)
let v_s_mv = 1e3*(dv_pos-dv_neg)/(2*atanh(0.44))
let v_os_mv = 1e3*(dv_pos+dv_neg)/2
let i_u_na = 1e9*(dz_pos-dz_neg)/(4*z44)
let out_gain = -(io_pos-io_neg)/(dz_pos-dz_neg)
let gm_dc_lo_ns = 1e9*(dz_m0-dz_m1)/0.005
let gm_dc_hi_ns = 1e9*(dz_p1-dz_p0)/0.005
print v_s_mv v_os_mv i_u_na out_gain gm_dc_lo_ns gm_dc_hi_ns

echo "model transfer: charge and discharge current at vmid"
* Hold x at about 0.15, clear of the symmetric point where a lone operating
* point found wrong states.
alter Vdv dc = 0.01
op
let i_rise_na = -1e9*i(Vto)
print i_rise_na
alter Vsel dc = 0
op
let i_fall_na = 1e9*i(Vto)
print i_fall_na
.endc
