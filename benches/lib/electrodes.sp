* electrode load

* Two electrodes of 100 kohm in parallel with 20 nF, in series through 500 ohm
* of tissue. This is the body, not the IP, so its parts are ideal.
.subckt electrodes a b
Re1 a m1 100k
Ce1 a m1 20n
Rt m1 m2 500
Re2 m2 b 100k
Ce2 m2 b 20n
.ends electrodes
