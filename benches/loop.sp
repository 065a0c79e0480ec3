* rutsine well loops: loop gain and phase margin over the input swing

.include lib/fixture.sp
.include ../spice/core.spice
.include ../spice/gain.spice

* supplies, reference and bias
Vdd vdd 0 {vdd}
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

* input offset about vmid, through the source impedance of the timing node
Vdv dv 0 0
Et vsrc 0 vol='v(vmid)+v(dv)'
Rt vsrc vtri 100k
XCt vtri 0 cap_cmim w=36.5u l=36.5u

* device under test and a replica gain cell to read x
Xc vdd 0 vtri vmid nb pb off oa ob rutsine_core
Xgr vdd vtri vmid pb r5 r6 rutsine_gain
Er5 r5s 0 xc.d5 0 1
Rr5 r5s r5 10k
Er6 r6s 0 xc.d6 0 1
Rr6 r6s r6 10k

* output block with the electrode load, released
* Its bias-ready input is tied to on, because an operating point has no
* bias-ready, and a clamped stage would lift oa and ob to the supply.
Xout vdd 0 nb pb on on oa ob iout rutsine_out
Viout iout load 0
Xload load bench_load

* AC current injection at each drain node and each well
* The loop gain of the pair of nodes (D, W) is T = -Z_WD Z_DW / (Z_DD Z_WW), the
* return ratio of the network reduced to those two nodes, so the loop is not cut.
Iid5 0 xc.d5 dc 0 ac 0
Iiwa 0 xc.xs.wa dc 0 ac 0
Iid6 0 xc.d6 dc 0 ac 0
Iiwb 0 xc.xs.wb dc 0 ac 0

.control
echo "loop: find the inputs for x = -0.44, 0, +0.44"
dc Vdv -0.06 0.06 0.0025
let x = (i(Er6)-i(Er5))/(i(Er6)+i(Er5))
meas dc dv_pos find v(dv) when x=0.44
meas dc dv_neg find v(dv) when x=-0.44
set points = ( "$&dv_neg" 0 "$&dv_pos" )
set pmv = ( )
set ugv = ( )
foreach point $points
  echo "loop: input $point V"
  alter Vdv dc = $point
  alter Iid5 acmag = 1
  ac dec 40 1k 10meg
  let zdd = v(xc.d5)
  let zwd = v(xc.xs.wa)
  set pd = $curplot
  alter Iid5 acmag = 0
  alter Iiwa acmag = 1
  ac dec 40 1k 10meg
  let zdw = v(xc.d5)
  let zww = v(xc.xs.wa)
  set pw = $curplot
  alter Iiwa acmag = 0
  alter Iid6 acmag = 1
  ac dec 40 1k 10meg
  let zdd = v(xc.d6)
  let zwd = v(xc.xs.wb)
  set qd = $curplot
  alter Iid6 acmag = 0
  alter Iiwb acmag = 1
  ac dec 40 1k 10meg
  alter Iiwb acmag = 0
  let ta = -({$pd}.zwd*{$pw}.zdw)/({$pd}.zdd*{$pw}.zww)
  let tb = -({$qd}.zwd*v(xc.d6))/({$qd}.zdd*v(xc.xs.wb))
  let ta_db = db(ta)
  let tb_db = db(tb)
  let ta_deg = 180/pi*cph(ta)
  let tb_deg = 180/pi*cph(tb)
  meas ac ua when ta_db=0 fall=1
  meas ac ub when tb_db=0 fall=1
  meas ac pa find ta_deg at=ua
  meas ac pb find tb_deg at=ub
  let pm_a = 180+pa
  let pm_b = 180+pb
  let ua_khz = ua/1e3
  let ub_khz = ub/1e3
  print ta_db[0] tb_db[0] ua_khz pm_a ub_khz pm_b
  set pmv = ( $pmv "$&pm_a" "$&pm_b" )
  set ugv = ( $ugv "$&ua_khz" "$&ub_khz" )
end

let pm_deg = 180
let ugf_khz = 1e6
foreach v $pmv
  if $v lt pm_deg
    let pm_deg = $v
  end
end
foreach v $ugv
  if $v lt ugf_khz
    let ugf_khz = $v
  end
end
print pm_deg ugf_khz
.endc
