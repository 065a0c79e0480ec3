# vmid buffer: attempt, not kept

## Design as built

vmid is still the bottom of the stack of two source-unit diodes, with 0.5 pF
(Cm, 18 um by 18 um) on it and the sink unit Mmn below. Its impedance is about
2 n U_T / Iu, near 7 Mohm, and the pair gates of the comparator and the gain
cell couple the triangle into it. The osc bench (schematic) gives 8.3 mV at
tt, 7.6 mV at ff_hot and 8.0 mV at ff_cold in the working tree, against the
row's 1 mV.

## Attempt: follower with a local loop

The stack set a reference node vr. A replica NMOS diode Mr at Iu/2 lifted vr
by one V_GS to vg, and a follower Mv1 at the same Iu/2 brought vmid back down
to vr. A PMOS Mv2 closed a local loop through the follower's drain x, so that
vmid was driven at about 1/(gm1 gm2 r_x). Cm was raised to 40 um by 40 um and
vg carried 0.5 pF. It added 1.5 Iu (15 nA), and vmid sat about 9 mV above the
stack's level at tt.

Ripple of vmid over a period, osc bench (schematic):

| Step | tt | ff_hot | ff_cold | ss_hot |
|---|---|---|---|---|
| Cm 18 um, no filter on vg | 1.52 mV | | | |
| with 0.5 pF on vg | 1.25 mV | | | |
| Cm 30 um | 0.90 mV | 0.86 mV | 1.19 mV | 0.92 mV |
| Cm 40 um | 0.75 mV | | 0.89 mV | |
| Cm 40 um, working tree of the final run | 1.32 mV | 1.01 mV | 1.26 mV | 2.13 mV |

The first four rows were run with the other blocks as they stood at the start
of this work, the last with
`signoff sim signoff/rutsine.toml bias bias_loop osc startup powerdown --out DIR -j 2 --samples 0`,
after the comparator and the output stage had changed.

With the buffer the bias bench gave bias-ready at 73.2 us to 88.8 us, the
sine bench at tt a THD of -34.7 dBc, a wake-up of 208 us and 0.547 uW, and
the currents bench 66.8 nA for the bias block at tt.

## Failure: power-down leakage

With x held at vdd in power-down, Mv2 (thin PMOS) and Mv1 (thin NMOS) each had
vdd across them, and the powerdown bench at ff_hot gave 15.2 nA against the
specification's 10 nA (14.9 nA with Mv2 made 1 um by 4 um). Pulling x to vss
with a thick-oxide NMOS and cutting Mv2 off at its source with a thick-oxide
header brought it to 8.28 nA.

## Failure: the local loop is barely stable

The final run with the buffer stopped with a timestep too small in the
powerdown bench at ff_hot, the startup bench at ss_cold and ff_cold and the
osc bench at ss_cold, and the bias block alone found no operating point at
ss_cold, where the same block without the buffer converges. The loop has two
poles of about the same frequency: x, at r_x C_x with r_x near 1 Gohm, and
vmid, at gm1 / C_vmid, both near 10 kHz to 30 kHz at Iu/2, with a DC gain of
gm2 r_x, about 150, so by the two-pole estimate its margin is a few degrees.
The buffer was taken out.

## What a working buffer needs

One of the two poles must dominate. A capacitor on x that makes it dominant
sets the loop's bandwidth at gm2 / C_x and needs C_x above C_vmid, which gives
back most of the gain at 10 kHz. By the same estimate, a resistive load on x that limits
the gain to about 5 keeps x fast and makes vmid dominant with about 85
degrees, but lowers the impedance only six times, which is not enough alone
for 1 mV. The next
attempt should combine a low-gain, fast first stage with a larger Cm, and
be judged in the osc bench after the ss corners of that bench are repaired
(see the report on the osc bench at ss_cold and ss_hot).
