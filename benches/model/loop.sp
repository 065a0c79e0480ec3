* rutsine model: comparator turning points, delay, ramp slopes and bias-ready from enable

.include ../lib/fixture.sp
.include ../../spice/gain.spice
.include ../../spice/shaper.spice

* supplies
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}

* reference and enable
* The DC sweep runs enabled, and the transient starts from power-down.
Vctl ctl 0 dc 1 pwl(0 0 1u 0 1.1u 1)
Xen ctl vsup en bench_enable
Vir irefm iref 0
Xsrc vsup irefm bench_iref
Xb vdd 0 iref en on off nb pb vmid rdy park rutsine_bias

* loop, gain cell into the shaper and output, drain currents read on the way
Xo vdd 0 vtri vmid up dn park nb pb off rutsine_osc
Xc vdd 0 vtri vmid nb pb park off up dn phase rutsine_cmp
XCph phase 0 cparasitic c=5f
Xg vdd vtri vmid pb d5 d6 rutsine_gain
Vd5 d5 s5 0
Vd6 d6 s6 0
Xs vdd 0 nb pb off s5 s6 oa ob rutsine_shaper
Xout vdd 0 nb pb on rdy oa ob iout rutsine_out
Xload iout bench_load

* DC forcing of vtri for the static threshold, opened before the transient
Vdv dv 0 0
Ef vf 0 vol='v(vmid)+v(dv)'
Rf vf vtri 1k

.control
echo "model loop: DC sweep of vtri about vmid"
dc Vdv -0.05 0.05 0.0005
let xs = (i(vd6)-i(vd5))/(i(vd6)+i(vd5))

* repair the single points where the DC solution jumps as the latch turns
let k = 1
let last = length(xs)-1
while k < last
  let mean = (xs[k-1]+xs[k+1])/2
  if abs(xs[k]-mean) > 0.02 & abs(xs[k+1]-xs[k-1]) < 0.02
    let xs[k] = mean
  end
  let k = k+1
end

* take the upper stage's last fall and the lower stage's first rise
let vhalf = v(vdd)/2
meas dc vxhi when v(xc.u1)=vhalf fall=last
meas dc vxlo when v(xc.w1)=vhalf rise=1
meas dc xshi find xs at=vxhi
meas dc xslo find xs at=vxlo
let x_static = (xshi-xslo)/2
print x_static

echo "model loop: transient from power-down"
alter Rf = 1e15
alter Vdv dc = 0
save v(en) v(rdy) v(vtri) v(vmid) v(up) v(dn) i(vd5) i(vd6)
tran 0.1u 520u
let x = (i(vd6)-i(vd5))/(i(vd6)+i(vd5))
let vd = v(vtri)-v(vmid)
let vhalf = dc1.vhalf[0]

* time bias-ready from enable
meas tran t_en when v(en)=vhalf rise=1
meas tran t_rdy when v(rdy)=vhalf rise=1

* find one whole period after the start
meas tran tu1 when v(up)=vhalf rise=1 td=260u
meas tran tu2 when v(up)=vhalf rise=2 td=260u
meas tran tdn when v(dn)=vhalf rise=1 td=$&tu1

* take x just before each turn, clear of the switching spikes
let tbh = tdn-50n
let tbl = tu2-50n
meas tran xhi find x at=$&tbh
meas tran xlo find x at=$&tbl

* time the delay from the static thresholds, 1 us clear of each turn
let xth = dc1.xshi
let xthn = dc1.xslo
let tsh = tu1+1u
let tsl = tdn+1u
meas tran txh when x=$&xth rise=1 td=$&tsh
meas tran txl when x=$&xthn fall=1 td=$&tsl

* turning points of vtri - vmid, and the mean slope of each ramp between them
let tw0 = tu1-3u
let tw1 = tu1+3u
meas tran vd_lo0 min vd from=$&tw0 to=$&tw1
meas tran t_lo0 min_at vd from=$&tw0 to=$&tw1
meas tran vd_hi max vd from=$&tu1 to=$&tu2
meas tran t_hi max_at vd from=$&tu1 to=$&tu2
meas tran vd_lo min vd from=$&tdn to=$&tu2
meas tran t_lo min_at vd from=$&tdn to=$&tu2

let x_hi = xhi
let x_lo = -xlo
let v_hi_mv = 1e3*vd_hi
let v_lo_mv = -1e3*(vd_lo0+vd_lo)/2
let td_us = 1e6*((tdn-txh)+(tu2-txl))/2
let rise_mv_us = 1e-3*(vd_hi-vd_lo0)/(t_hi-t_lo0)
let fall_mv_us = 1e-3*(vd_hi-vd_lo)/(t_lo-t_hi)
let t_ready_us = 1e6*(t_rdy-t_en)
let loop_khz = 1e-3/(tu2-tu1)
print x_hi x_lo v_hi_mv v_lo_mv td_us rise_mv_us fall_mv_us t_ready_us loop_khz
.endc
