* rutsine core

.subckt rutsine_core vdd vss vtri vmid nb pb off oa ob
Xg vdd vtri vmid pb d5 d6 rutsine_gain
Xs vdd vss nb pb off d5 d6 oa ob rutsine_shaper
.ends rutsine_core
