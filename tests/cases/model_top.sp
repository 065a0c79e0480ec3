* top deck of the inliner test
.include model_part.sp
.subckt rutsine_osc vdd vss
R1 vdd vss 1
.ends rutsine_osc
Vdd vdd 0 {vdd}
.end
