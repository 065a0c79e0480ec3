# vmid stack conducting in power-down

The first powerdown run at tt (schematic) gave 632 nA with en low, against the
specification's 10 nA. Splitting the supply by block put 631 nA in the bias
block. The vmid stack of two PMOS diodes ran from vdd into the NMOS that holds
vmid at vss in power-down, with the lower diode's V_SG at about 0.6 V.

A PMOS header driven by off now opens the stack in power-down. It is
4 um by 0.5 um, so that it drops under 10 mV at Iu while enabled.
