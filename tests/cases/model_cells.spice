* cells of the inliner test
.subckt rutsine_osc vdd vss
.ends rutsine_osc
.subckt rutsine_cmp a b
.ends rutsine_cmp
