* rutsine reference loop: loop gain and phase margin with 3 pF and with no pin capacitance

.include lib/fixture.sp

* two bias blocks, enabled, one with the bench pin and one with a bare pin
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Vctl ctl 0 1
Xen ctl vsup en bench_enable
Xsrc1 vsup iref1 bench_iref
Xsrc2 vsup iref2 bench_iref cpin=1f
Xb1 vdd 0 iref1 en on1 off1 nb1 pb1 vmid1 rdy1 park1 rutsine_bias
Xb2 vdd 0 iref2 en on2 off2 nb2 pb2 vmid2 rdy2 park2 rutsine_bias

* loads standing in for the gate lines of the other blocks
* The whole circuit has no operating point that ngspice can find, parked or
* running, and its fallback leaves the lines unsettled. The parked blocks
* load nb with 2.5 pF, pb with 3.7 pF and vmid with 4.5 pF at tt (AC run
* with the lines driven), rounded up here.
XCn1 nb1 0 cparasitic c=3p
XCp1 pb1 vdd cparasitic c=4p
XCv1 vmid1 0 cparasitic c=5p
XCn2 nb2 0 cparasitic c=3p
XCp2 pb2 vdd cparasitic c=4p
XCv2 vmid2 0 cparasitic c=5p

* AC current injection at the reference node and at the nb line
* The loop gain of the pair of nodes (D, N) is T = -Z_ND Z_DN / (Z_DD Z_NN),
* the return ratio of the network reduced to those two nodes.
Iid1 0 xb1.d dc 0 ac 0
Iin1 0 nb1 dc 0 ac 0
Iid2 0 xb2.d dc 0 ac 0
Iin2 0 nb2 dc 0 ac 0

.control
set pms = ( )
foreach k 1 2
  echo "bias_loop: circuit $k"
  alter Iid{$k} acmag = 1
  ac dec 40 100 10meg
  let zdd = v(xb{$k}.d)
  let znd = v(nb{$k})
  set pd = $curplot
  alter Iid{$k} acmag = 0
  alter Iin{$k} acmag = 1
  ac dec 40 100 10meg
  alter Iin{$k} acmag = 0
  let t = -({$pd}.znd*v(xb{$k}.d))/({$pd}.zdd*v(nb{$k}))
  let t_db = db(t)
  let t_deg = 180/pi*cph(t)
  meas ac ug when t_db=0 fall=1
  meas ac ph find t_deg at=ug
  let pm = 180+ph
  let ug_khz = ug/1e3

  * closed-loop impedance of nb at 10 kHz and 40 kHz
  meas ac zn10 find vm(nb{$k}) at=10k
  meas ac zn40 find vm(nb{$k}) at=40k
  let zn10_kohm = zn10/1e3
  let zn40_kohm = zn40/1e3
  print t_db[0] ug_khz pm zn10_kohm zn40_kohm
  set pms = ( $pms "$&pm" )
end
let pm_3p = $pms[1]
let pm_0p = $pms[2]
let pm_deg = min(pm_3p, pm_0p)
print pm_3p pm_0p pm_deg
.endc
