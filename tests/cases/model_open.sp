* deck whose subcircuit never ends
.subckt rutsine_osc vdd vss
R1 vdd vss 1
