# Power-down leakage at ff_hot

The first signoff run of the powerdown bench gave 0.1 nA to 1 nA at four
corners and 19.5 nA at ff_hot (schematic), against the specification's 10 nA.
Splitting the supply by block, and then by device, put 7.5 nA in the
comparator latch and 3.4 nA in the first bias-ready inverter. Both were
thin-oxide NMOS of 0.5 um and 1 um length held off with V_DS = vdd. The kit's
thin-oxide NMOS has a reverse short-channel effect: at ff_hot and V_GS = 0 a
w=0.3u device leaks about 3.4 nA at l=1u but 0.3 nA at l=0.13u.

The latch NMOS are now minimum length, and the bias-ready inverter keeps its
1 um NMOS, which sets its trip point, over a minimum-length footer that `on`
opens in power-down. The powerdown bench now gives 8.0 nA at ff_hot
(schematic), and the cmp bench still gives x_pk of 0.425 and 0.442 at ff_hot
and ss_cold.
