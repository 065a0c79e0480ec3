# rutsine shaper

The shaper maps the gain cell's differential current x onto z = (x - x^3)/(1 + x^2) with the back-gate translinear loop of Mulder et al. (Translinear sin(x)-circuit in MOS technology using the back gate, sections II and III). Eight sg13_lv_pmos devices of 15 um by 15 um in weak inversion sit in two n-wells: well A holds M1, M3, M5 and M5', well B holds M2, M4, M6 and M6'. With the gate-source loop M1, M3, M2, M4 and the common-gate pair M5, M6, the loop obeys

    I1 I3 / (I2 I4) = (I5 / I6)^2

because the well voltages of M1 and M3 add, and so do those of M2 and M4. The gate terms cancel, so the result holds for any slope factor as long as the devices share it.

## Operation

The gain cell's drains feed D5 and D6 directly, against static 2 Iu sinks, so M5 carries Iu(1 + x) and M6 carries Iu(1 - x). The followers M7 and M8 (gates on D5 and D6, sources on the wells) move each well until its M5 or M6 carries that current, and keep M5 and M6 saturated. M1 and M4 are diodes forced at Iu, and M2 and M3 share the 2 Iu tail on S23, so I3 = Iu(1 + x + z) and I2 = Iu(1 - x - z). The duplicates M5' and M6' copy I5 and I6 from the same wells, and the outputs are

    oa = I3 + I6' = Iu(2 + z)
    ob = I2 + I5' = Iu(2 - z)

Every current that reaches the output follows the same wells, so the lag of the well loops is common to them. The sign conventions of the chain are those of the gain cell: x is positive when vtri is above vmid, and d5 then receives Iu(1 - x) from the pair.

The sources of M1, M4, M5, M6, M5' and M6' sit on VS, one PMOS V_SG below vdd, made by a wide diode behind an off-driven header. The gate of M5 and M6 comes from a replica at Iu whose well is on its own source, so both wells sit at VS when x = 0.

The D5 and D6 sinks must equal the gain tail plus the S23 tail, which are both source units on pb. They are therefore mirrored from a local line (ns) driven by one source unit, not taken from nb. Each sink is eight stacks of four sink-unit devices (400 um2), because a single long NMOS gains about 9% between 0.2 V and 0.5 V of V_DS and a stack of four gains about 2.7%.

Each diode gate (M1 with M2, M4 with M3) has about 1.2 pF and must move by -n/eta times its own well. At Iu this node lags by about 4 us, which alone costs -28 dBc at 10 kHz. A 0.22 pF cap_cmim from each diode gate to the opposite well moves the gate at once.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 V to 1.32 V |
| vss | ground | return and substrate |
| nb | input | sink-unit gate line from rutsine_bias |
| pb | input | source-unit gate line from rutsine_bias |
| off | input | high in power-down, gates the VS header |
| d5, d6 | input | gain-cell drains, Iu(1 - x) and Iu(1 + x) |
| oa | output | Iu(2 + z), sourced into the output block |
| ob | output | Iu(2 - z), sourced into the output block |

rutsine_core (spice/core.spice) holds the gain cell and the shaper, with ports vdd, vss, vtri, vmid, nb, pb, off, oa and ob.

## Currents

| Branch | Current |
|---|---|
| VS rail (M1, M4, replica, M5, M6, M5', M6') | 7 Iu |
| S23 tail | 2 Iu |
| local sink line | 1 Iu |
| followers M7 and M8 | 5 Iu each |
| Total | 20 Iu nominal, 217 nA at tt (gain bench) |

The total is over the 190 nA of the rutsine architecture (section Blocks and current budget), because the sink line and the replica were not in it and the nb sinks in M1, M4 and the replica carry about 9% more than Iu at their drain voltage. In power-down the header opens VS, every mirror is off and the core draws 0.5 nA at ff_hot (shaper bench).

## Slope factors

n and eta were measured by DC sweeps of one sg13_lv_pmos of w = 15 um, l = 15 um (the translinear device), with source and well at 1.0 V and drain at 0.4 V, on the schematic with the tt models. n is 1/(U_T dln I/dV_SG) at 10 nA with the well on the source. eta U_T is -1/(dln I/dV_WS) at V_WS = 0 with V_SG held at its 10 nA value. The last columns give eta U_T across the well swing.

| Temperature | V_SG at Iu | n | eta U_T | eta | eta U_T at V_WS = +0.15 V | at -0.10 V |
|---|---|---|---|---|---|---|
| 0 C | 290 mV | 1.256 | 158 mV | 6.73 | 163 mV | 158 mV |
| 27 C | 266 mV | 1.257 | 168 mV | 6.50 | 174 mV | 166 mV |
| 70 C | 224 mV | 1.262 | 181 mV | 6.13 | 189 mV | 177 mV |

The gain-cell pair, with its wells on vdd, gives n = 1.30 from the slope of x(v) at every corner (gain bench).

## Results

All figures are copied from the run logs of the clean-clone .ci/run of commit 10f0a5f, each from the bench named, at the five corners of the configuration, with the core extracted from its drawn layout and the other blocks from their schematics. The core's power-down current is no longer a figure of these benches; the whole circuit's is the ioff row. THD is that of oa - ob for a 10 kHz triangle on vtri of x_pk = 0.44, over two whole periods; the quasi-static figure is the same triangle as a DC sweep. z_err_max is the largest |z - (x - x^3)/(1 + x^2)| for |x| up to 0.5, with x read from a replica gain cell on the same drain voltages.

| Figure | Bench | tt | ss_cold | ff_hot | ff_cold | ss_hot |
|---|---|---|---|---|---|---|
| n of the pair from x(v) | gain | 1.303 | 1.303 | 1.300 | 1.301 | 1.301 |
| vtri - vmid for x = 0.44 (mV) | gain | 31.6 | 28.8 | 36.1 | 28.7 | 36.1 |
| x at 10 kHz against DC (%) | gain | 0.25 | 0.19 | 0.29 | 0.30 | 0.17 |
| x lag at 10 kHz (us) | gain | 0.41 | 0.41 | 0.41 | 0.42 | 0.42 |
| shaper supply (nA) | gain | 226 | 210 | 238 | 226 | 224 |
| z_err_max | shaper | 0.017 | 0.006 | 0.040 | 0.019 | 0.013 |
| THD, quasi-static (dBc) | shaper | -42.1 | -41.7 | -42.2 | -42.6 | -42.2 |
| THD at 10 kHz (dBc) | shaper | -35.8 | -34.6 | -33.6 | -36.9 | -34.0 |
| z peak, 10 kHz against DC | shaper | 0.991 | 1.004 | 0.975 | 0.988 | 0.992 |
| well - VS, max (mV) | shaper | 89.5 | 80.5 | 101.2 | 102.0 | 88.1 |
| well - VS, min (mV) | shaper | -64.0 | -64.9 | -58.7 | -43.4 | -78.4 |
| least D5/D6 sink V_DS (mV) | shaper | 450 | 201 | 741 | 659 | 281 |
| least gain-pair V_SD (mV) | shaper | 279 | 363 | 163 | 228 | 297 |
| core supply (nA) | shaper | 247 | 230 | 259 | 246 | 246 |
| phase margin, worst (deg) | loop | 52.5 | 54.4 | 51.8 | 52.7 | 53.4 |
| unity gain, lowest (kHz) | loop | 51.6 | 49.3 | 46.3 | 55.4 | 45.1 |

The well loops meet the specification's 45 degrees at every corner. Their unity-gain frequency at I5 = 0.56 Iu is 45 kHz to 55 kHz (the lowest of each corner), short of the 100 kHz that the rutsine architecture asks for (see the note on the well loop). The 10 kHz THD is 6 dB to 9 dB worse than the quasi-static one, mostly from the well loops, whose lag depends on the well current.

## Benches

| Bench | Deck | What it does |
|---|---|---|
| gain | benches/gain.sp | gain cell into the shaper, drain currents read on the way, DC sweep and 10 kHz triangle |
| shaper | benches/shaper.sp | the core with a replica gain cell for x, DC sweep, quasi-static and 10 kHz triangles, power-down current before en rises |
| loop | benches/loop.sp | AC loop gain of each well loop at x = -0.44, 0 and +0.44 |

The loop bench does not cut the loop. It injects an AC current at D and at the well W in turn and takes T = -Z_WD Z_DW / (Z_DD Z_WW), the return ratio of the network reduced to those two nodes. The inputs for x = +-0.44 are found by a DC sweep at each corner. The triangle benches drive vtri from vmid through 100 kohm into a 2 pF cap_cmim, and every bench loads oa and ob with rutsine_out driving the electrode load.

## Limitations

The sinks still gain about 2% over the local diode, and the local source unit about 1% over the tails, so I5 + I6 exceeds the S23 tail by about 6% at tt. This scales x by about 0.94 inside the loop and adds a term in x to z. The two effects nearly cancel in THD, but z near its peak is about 12% below (x - x^3)/(1 + x^2) at tt (shaper bench, x = 0.51), and they are the main part of z_err_max. Mismatch was not run. The well junction capacitance is an estimate of 0.2 pF per well from an implied area of about 1500 um2, to be replaced by extraction.
