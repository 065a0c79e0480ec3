* rutsine model: the Verilog-A model of the whole source into the electrode load

.include ../lib/fixture.sp

* The model's parameters come in as .param lines. Its compiled form is
* loaded by the osdi line that precedes this deck.
.model rutsine rutsine_model c_t={c_t} i_rise={i_rise} i_fall={i_fall}
+ v_s={v_s} v_os={v_os} x_hi={x_hi} x_lo={x_lo} i_u={i_u} gain={gain}
+ tau_well={tau_well} tau_out={tau_out} t_ready={t_ready}

Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}

* enable at 20 us, 100 ns edge
Vctl ctl 0 pwl(0 0 20u 0 20.1u 1)
Xen ctl vsup en bench_enable

Ndut vdd 0 en iout phase ready rutsine
XCph phase 0 cparasitic c=5f
XCrd ready 0 cparasitic c=5f

* electrode load
Viout iout load 0
Xload load bench_load

.control
save v(en) i(Viout) i(Vdd) v(phase) v(ready)
tran 0.2u 1.6m 0 20n
linearize v(en) i(Viout) i(Vdd) v(ready)
wrdata model.dat v(en) i(Viout) i(Vdd) v(ready)
.endc
