* rutsine control logic on its gated rail

* supply through the chip's rail, as the other blocks see it
Vdd vsup 0 {vdd}
Rdd vsup vdd 10
Cdd vdd 0 10p

* enable: off falls at 20 us and rises at 850 us, through the bias block's
* inverter resistance
Voff offs 0 pwl(0 {vdd} 20u {vdd} 20.0005u 0 850u 0 850.0005u {vdd})
Roff offs off 20k
XCoff off 0 cparasitic c=50f

* bias-ready 50 us after enable, low again 1 us after power-down
Vrdy rdys 0 pwl(0 0 70u 0 70.0005u {vdd} 851u {vdd} 851.0005u 0)
Rrdy rdys bias_ready 20k

* Comparator state at 10 kHz, parked high from enable until a quarter
* period after bias-ready, low again after power-down, through 10 kohm.
* Every source has 0.5 ns edges, because ngspice stopped in the middle of
* 2 ns edges (doc/notes/ctrl-bench-edges.md).
Vph phs 0 pwl(0 0 21u 0 21.0005u {vdd} 95u {vdd} 95.0005u 0 145u 0 145.0005u {vdd}
+ 195u {vdd} 195.0005u 0 245u 0 245.0005u {vdd} 295u {vdd} 295.0005u 0 345u 0 345.0005u {vdd}
+ 395u {vdd} 395.0005u 0 445u 0 445.0005u {vdd} 495u {vdd} 495.0005u 0 545u 0 545.0005u {vdd}
+ 595u {vdd} 595.0005u 0 645u 0 645.0005u {vdd} 695u {vdd} 695.0005u 0 745u 0 745.0005u {vdd}
+ 795u {vdd} 795.0005u 0 845u 0 845.0005u {vdd} 855u {vdd} 855.0005u 0)
Rph phs phase 10k

Xrail vdd 0 off ready_logic ready vlogic rutsine_ctrl_rail
Xctrl vlogic 0 phase bias_ready ready_logic sine_ctrl
XCready ready 0 cparasitic c=20f

.csparam vhalf={vdd/2}

.control
save v(ready) v(bias_ready) v(vlogic) i(Vdd)
tran 0.1u 1100u

* ready edge in periods after bias-ready
meas tran trdy when v(bias_ready)=vhalf rise=1
meas tran tready when v(ready)=vhalf rise=1
meas tran ready_early max v(ready) from=20u to=440u
meas tran ready_held min v(ready) from=450u to=849u
meas tran ready_off max v(ready) from=860u to=1100u

* currents and rail
meas tran irun avg i(Vdd) from=545u to=845u
meas tran ioff avg i(Vdd) from=950u to=1100u
meas tran rail_min min v(vlogic) from=100u to=845u
meas tran rail_max max v(vlogic) from=100u to=845u

let ready_periods = (tready - trdy)/100u
let ready_early_v = ready_early
let ready_held_v = ready_held
let ready_off_v = ready_off
let irun_na = -irun*1e9
let ioff_na = -ioff*1e9
let droop_mv = (rail_max - rail_min)*1e3
print ready_periods ready_early_v ready_held_v ready_off_v irun_na ioff_na droop_mv
.endc
