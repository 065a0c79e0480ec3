* rutsine comparator: static threshold, x at the triangle peaks, delay, frequency and current

.include lib/fixture.sp
.include ../spice/gain.spice
.include ../spice/shaper.spice

* supplies, one a block
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vddo vddo 0 {vdd}
Vsup vsup 0 {vdd}

* reference and enable
* The DC sweep runs enabled, and the transient starts from power-down.
Vctl ctl 0 dc 1 pwl(0 0 1u 0 1.1u 1)
Xen ctl vsup en bench_enable
Vir irefm iref 0
Xsrc vsup irefm bench_iref
Xb vdd 0 iref en on off nb pb vmid rdy park rutsine_bias

* loop under test
Xo vddo 0 vtri vmid up dn park nb pb off rutsine_osc
Xc vddc 0 vtri vmid nb pb park off up dn phase rutsine_cmp
XCph phase 0 cparasitic c=5f

* gain cell into the shaper and output, its drain currents read on the way
Xg vdd vtri vmid pb d5 d6 rutsine_gain
Vd5 d5 s5 0
Vd6 d6 s6 0
Xs vdd 0 nb pb off s5 s6 oa ob rutsine_shaper
Xout vdd 0 nb pb on rdy oa ob iout rutsine_out
Xload iout bench_load

* DC forcing of vtri for the static threshold
* Ef holds vtri at vmid + dv through Rf during the DC sweep only. The control
* section opens Rf before the transient.
Vdv dv 0 0
Ef vf 0 vol='v(vmid)+v(dv)'
Rf vf vtri 1k

.control
* sweep vtri about vmid and read x where each first detector stage switches
* Take the upper stage's last fall and the lower stage's first rise, because
* the latch turns over at the other threshold and can glitch the stage there.
echo "cmp: DC sweep of vtri about vmid"
dc Vdv -0.06 0.06 0.00025
let xs = (i(vd6)-i(vd5))/(i(vd6)+i(vd5))

* repair the single points where the DC solution jumps as the latch turns over
let k = 1
let last = length(xs)-1
while k < last
  let mean = (xs[k-1]+xs[k+1])/2
  if abs(xs[k]-mean) > 0.02 & abs(xs[k+1]-xs[k-1]) < 0.02
    let xs[k] = mean
  end
  let k = k+1
end

let vhalf = v(vdd)/2
meas dc vxhi when v(xc.u1)=vhalf fall=last
meas dc vxlo when v(xc.w1)=vhalf rise=1
meas dc xshi find xs at=vxhi
meas dc xslo find xs at=vxlo
let x_static_hi = xshi
let x_static_lo = -xslo
let x_static = (x_static_hi+x_static_lo)/2
print x_static x_static_hi x_static_lo

* release vtri and run the loop from power-down
echo "cmp: transient from power-down"
alter Rf = 1e15
alter Vdv dc = 0
save v(vtri) v(vmid) v(up) v(dn) i(vd5) i(vd6) i(vddc) i(vddo)
tran 0.1u 600u
let x = (i(vd6)-i(vd5))/(i(vd6)+i(vd5))

* find one whole period after the start
meas tran tu1 when v(up)=0.6 rise=1 td=300u
meas tran tu2 when v(up)=0.6 rise=2 td=300u
meas tran tdn when v(dn)=0.6 rise=1 td=$&tu1

* take x just before each turn, clear of the switching spikes
let tbh = tdn-50n
let tbl = tu2-50n
meas tran xhi find x at=$&tbh
meas tran xlo find x at=$&tbl

* time the delay from the static thresholds of the DC sweep
* Start 1 us after each turn, because the switching spikes cross them.
let xth = dc1.x_static_hi
let xthn = -dc1.x_static_lo
let tsh = tu1+1u
let tsl = tdn+1u
meas tran txh when x=$&xth rise=1 td=$&tsh
meas tran txl when x=$&xthn fall=1 td=$&tsl

* average the supply currents over the period
meas tran icmp avg i(vddc) from=$&tu1 to=$&tu2
meas tran iosc avg i(vddo) from=$&tu1 to=$&tu2

let xpk_hi = xhi
let xpk_lo = -xlo
let x_pk = (xpk_hi+xpk_lo)/2
let x_centre = (xpk_hi-xpk_lo)/2
let td_hi_us = (tdn-txh)*1e6
let td_lo_us = (tu2-txl)*1e6
let td_us = (td_hi_us+td_lo_us)/2
let freq_khz = 1e-3/(tu2-tu1)
let icmp_na = -icmp*1e9
let iosc_na = -iosc*1e9
print x_pk xpk_hi xpk_lo x_centre td_us td_hi_us td_lo_us freq_khz icmp_na iosc_na
.endc
