* rutsine comparator: static thresholds, x at the triangle peaks, delay, frequency, current and recovery

.include lib/fixture.sp
.include ../spice/gain.spice
.include ../spice/shaper.spice

* supplies, one a block
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vddo vddo 0 {vdd}

* bias lines
* The bench makes nb, pb and vmid from kit units, as rutsine_bias does, and
* drives the control lines itself. The DC sweeps then do not depend on the
* bias block's own DC state, whose start-up latches give the whole circuit no
* DC solution, and the transients start with the lines settled.
Inb 0 nb 10n
XMnb nb nb 0 0 sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Ipb pb 0 10n
XMpb pb pb vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm1 m1 m1 vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm2 vmid vmid m1 m1 sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMmn vmid nb 0 0 sg13_lv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCm vmid 0 cap_cmim w=18u l=18u
Von on 0 {vdd}
Voff off 0 0
Vrdy rdy 0 {vdd}

* park, released at 5 us in the transients
Vpark park 0 dc 0 pwl(0 {vdd} 5u {vdd} 5.1u 0)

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

* DC forcing of vtri for the static thresholds
* Ef holds vtri at vmid + dv through Rf during the DC sweeps only. The control
* section opens Rf before the transients.
Vdv dv 0 0
Ef vf 0 vol='v(vmid)+v(dv)'
Rf vf vtri 1k

* state forcing
* The comparator has no DC state of its own, so kit NMOS on the bench hold it.
* While hc is high the latch is held charging (qd low), while hd is high it is
* held discharging (qc low), and while he is high both enables are held low,
* so that neither second stage can turn the latch over.
Vhc hc 0 dc 0
Vhd hd 0 dc 0
Vhe he 0 dc 0
XMhc xc.qd hc 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhd xc.qc hd 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhu xc.eu he 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhw xc.ew he 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wrong-state start
* While hv is 1, Bv holds vtri at vmid + dh through 1 kohm.
Vhv hv 0 dc 0
Vdh dh 0 dc 0
Bv vtri 0 i='v(hv)*(v(vtri)-v(vmid)-v(dh))/1k'

.control
let vsupply = @vdd[dc]
set vs = "$&vsupply"

* sweep vtri up from vmid through the upper threshold in the charging state
* Both sweeps start at vmid, because from the far end the DC solution of the
* bench can start on a branch where vtri does not follow.
echo "cmp: DC sweep of vtri up from vmid, held charging"
alter Vhc dc = $vs
alter Vhe dc = $vs
dc Vdv 0 0.06 0.00025
let vhalf = v(vdd)/2
let xs = (i(vd6)-i(vd5))/(i(vd6)+i(vd5))
meas dc xshi find xs when v(xc.u1)=vhalf rise=1
meas dc ntrip find v(xc.n) when v(xc.u1)=vhalf rise=1
let x_static_hi = xshi
let n_trip_mv = ntrip*1e3

* and down from vmid through the lower threshold in the discharging state
echo "cmp: DC sweep of vtri down from vmid, held discharging"
alter Vhc dc = 0
alter Vhd dc = $vs
dc Vdv 0 -0.06 -0.00025
let vhalf = v(vdd)/2
let xs = (i(vd6)-i(vd5))/(i(vd6)+i(vd5))
meas dc xslo find xs when v(xc.u1)=vhalf rise=1
let x_static_lo = -xslo
let x_static_hi = dc1.x_static_hi
let x_static = (x_static_hi+x_static_lo)/2
let n_trip_mv = dc1.n_trip_mv
print x_static x_static_hi x_static_lo n_trip_mv

* release the park and run the loop
echo "cmp: transient from the park"
alter Rf = 1e15
alter Vhd dc = 0
alter Vhe dc = 0
alter Vdv dc = 0
alter Vpark dc = $vs
save v(vtri) v(vmid) v(up) v(dn) v(park) v(xc.n) i(vd5) i(vd6) i(vddc) i(vddo)
tran 0.1u 500u
let x = (i(vd6)-i(vd5))/(i(vd6)+i(vd5))

* find one whole period after the start
meas tran tu1 when v(up)=0.6 rise=1 td=200u
meas tran tu2 when v(up)=0.6 rise=2 td=200u
meas tran tdn when v(dn)=0.6 rise=1 td=$&tu1

* take x just before each turn, clear of the switching spikes
let tbh = tdn-50n
let tbl = tu2-50n
meas tran xhi find x at=$&tbh
meas tran xlo find x at=$&tbl

* time the delay from the static thresholds of the DC sweeps
* Start 1 us after each turn, because the switching spikes cross them.
let xth = dc2.x_static_hi
let xthn = -dc2.x_static_lo
let tsh = tu1+1u
let tsl = tdn+1u
meas tran txh when x=$&xth rise=1 td=$&tsh
meas tran txl when x=$&xthn fall=1 td=$&tsl

* read N's resting level and average the supply currents over the period
meas tran nhigh max v(xc.n) from=$&tu1 to=$&tu2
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
let n_high_mv = nhigh*1e3
print x_pk xpk_hi xpk_lo x_centre td_us td_hi_us td_lo_us freq_khz icmp_na iosc_na n_high_mv

* charge beyond the upper threshold and let the comparator find its way
* After the park, the latch is held charging and vtri 40 mV above vmid until
* 60 us, and then both are let go.
echo "cmp: transient from the charging state beyond the upper threshold"
alter Vdh dc = 0.04
alter @vhc[pwl] = [ 0 0 5u 0 5.1u $vs 60u $vs 60.1u 0 ]
alter @vhe[pwl] = [ 0 0 5u 0 5.1u $vs 60u $vs 60.1u 0 ]
alter @vhv[pwl] = [ 0 0 5u 0 5.1u 1 60u 1 60.1u 0 ]
tran 0.1u 360u
let x = (i(vd6)-i(vd5))/(i(vd6)+i(vd5))
meas tran tdr when v(dn)=0.6 rise=1 td=60u
meas tran tur1 when v(up)=0.6 rise=1 td=$&tdr
meas tran tur2 when v(up)=0.6 rise=2 td=$&tdr
meas tran tdr2 when v(dn)=0.6 rise=1 td=$&tur1
let tbr = tdr2-50n
meas tran xrh find x at=$&tbr
let recover_us = (tdr-60e-6)*1e6
let recover_khz = 1e-3/(tur2-tur1)
let recover_xpk = xrh
print recover_us recover_khz recover_xpk
.endc
