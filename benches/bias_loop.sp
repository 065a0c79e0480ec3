* rutsine reference loop: loop gain and phase margin with 3 pF and with no pin capacitance

.include ../spice/rutsine.spice
.include lib/fixture.sp

* two whole circuits, enabled, one with the bench pin and one with a bare pin
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Vctl ctl 0 1
Xen ctl vsup en bench_enable
Xsrc1 vsup iref1 bench_iref
Xsrc2 vsup iref2 bench_iref cpin=1f
Xdut1 vdd 0 iref1 en iout1 phase1 rutsine
Xdut2 vdd 0 iref2 en iout2 phase2 rutsine
Xload1 iout1 bench_load
Xload2 iout2 bench_load

* AC current injection at the reference node and at the nb line
* The loop gain of the pair of nodes (D, N) is T = -Z_ND Z_DN / (Z_DD Z_NN),
* the return ratio of the network reduced to those two nodes.
Iid1 0 xdut1.xbias.d dc 0 ac 0
Iin1 0 xdut1.nb dc 0 ac 0
Iid2 0 xdut2.xbias.d dc 0 ac 0
Iin2 0 xdut2.nb dc 0 ac 0

.control
set pms = ( )
set ugs = ( )
foreach k 1 2
  echo "bias_loop: circuit $k"
  alter Iid{$k} acmag = 1
  ac dec 40 100 10meg
  let zdd = v(xdut{$k}.xbias.d)
  let znd = v(xdut{$k}.nb)
  set pd = $curplot
  alter Iid{$k} acmag = 0
  alter Iin{$k} acmag = 1
  ac dec 40 100 10meg
  alter Iin{$k} acmag = 0
  let t = -({$pd}.znd*v(xdut{$k}.xbias.d))/({$pd}.zdd*v(xdut{$k}.nb))
  let t_db = db(t)
  let t_deg = 180/pi*cph(t)
  meas ac ug when t_db=0 fall=1
  meas ac ph find t_deg at=ug
  let pm = 180+ph
  let ug_khz = ug/1e3
  print t_db[0] ug_khz pm
  set pms = ( $pms "$&pm" )
  set ugs = ( $ugs "$&ug_khz" )
end
let pm_3p = $pms[1]
let pm_0p = $pms[2]
let pm_deg = min(pm_3p, pm_0p)
print pm_3p pm_0p pm_deg
.endc
