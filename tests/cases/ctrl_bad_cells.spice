* kit-like cells with faults, for the netlist script's own test

.subckt no_areas A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06
XP0 Y A VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
.ends

.subckt ideal_part A Y VDD VSS
R0 A Y 1k
.ends

.subckt multiplied A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=2
.ends
