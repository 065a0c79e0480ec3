* sweep_t52
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.option seed=1 reltol=1e-4 abstol=1e-15 method=gear trtol=1
.temp 52.5
.param vdd=1.2
