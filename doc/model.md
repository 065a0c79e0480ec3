# rutsine model

model/rutsine.va holds `rutsine_model`, a Verilog-A model of the whole source. It is written without events, so that OpenVAF compiles it correctly, and every state is a continuous node: the bias-ready state, the comparator's bistable state, the timing node, and two lags. Its parameters carry supply, temperature and process. They are taken from block simulations at the corner that you run it for, and the model has no temperature or supply law of its own.

## Ports

| Pin | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | sets the levels of phase and bias_ready and the enable threshold only |
| en | input | enable, active high, threshold at half of vdd |
| iout | output | sine current into the electrode load, same sign as the transistors' iout; zero until bias-ready |
| phase | output | comparator state, vdd while the timing node charges (triangle rising), vss while it discharges; held at vdd until bias-ready and while en is low |
| bias_ready | output | vss while en is low, vdd from t_ready after en rises |

phase and bias_ready are driven through 10 kohm, so an XSPICE bridge or a few femtofarads can load them.

## Equations

The enable level e and the bias-ready state q (internal node ready) are

    e = (1 + tanh((V(en) - vdd/2) / 20 mV)) / 2
    t_ready / ln 2 * dq/dt = (e - q) (e + (1 - e) t_ready / (ln 2 tau_off))
    r = (1 + tanh((q - 0.5) / 0.005)) / 2

so q crosses 0.5, and the release r rises, exactly t_ready after en rises. r falls within about a microsecond of en falling.

The timing node v (internal node ramp) stands for vtri - vmid. The gain cell reads it as

    x = tanh((v - v_os) / v_s)

The comparator state s (internal node state) is bistable through its own positive feedback,

    tau_cmp ds/dt = r (tanh(A (s - k u)) - s) + (1 - r)(1 - s)
    u = (x - x_c) / x_h,   x_c = (x_hi - x_lo)/2,   x_h = (x_hi + x_lo)/2
    k = sqrt(1 - 1/A) - atanh(sqrt(1 - 1/A)) / A

The charging branch (s near +1) ends where A (s - k u) folds, which is at u = 1, so x = x_hi, and the discharging branch ends at x = -x_lo. Until bias-ready the second term holds s at +1, the comparator's charging state. The timing capacitor integrates the charge or discharge current, with the sign taken smoothly from s, and is parked at vmid until bias-ready:

    p = (1 + tanh(5 s)) / 2
    c_t dv/dt = r (i_rise p - i_fall (1 - p)) - (1 - r) c_t v / tau_park

The shaper follows x through the lag of its well loops (internal node well, x_w), the output stage follows z with its own lag (internal node drive, z_o), and the output current leaves iout into the load:

    tau_well dx_w/dt = x - x_w
    z = (x_w - x_w^3) / (1 + x_w^2)
    tau_out dz_o/dt = z - z_o
    i(iout into the load) = -2 G i_u z_o r

The period is therefore 4 c_t v_s atanh(x_h) / i_ch for equal currents, and the peak current about 2 G i_u z(x_h), less what the two lags take off.

## Parameters

The model bench (benches/model.tcl) runs two block decks at each corner through signoff's header and netlist, with the core extracted and the other blocks from their schematics. benches/model/transfer.sp holds the gain cell, the extracted core and the output stage with the electrode load, a replica gain cell on the core's drain voltages to read x, and the oscillator with its timing node held at vmid. benches/model/loop.sp is the comparator bench's loop (oscillator, comparator, gain cell, shaper and output stage on the bias block) from power-down.

| Parameter | Meaning | Taken from |
|---|---|---|
| i_rise, i_fall | charge and discharge current of the timing node | transfer: current into vtri held at vmid, switches driven each way |
| c_t | timing capacitance seen by vtri - vmid | (i_rise + i_fall) over the sum of both ramps' mean slopes of vtri - vmid between the turning points (loop) |
| v_s | input scale of the gain cell's tanh | transfer: DC sweep, vtri - vmid at x = +-0.44 over 2 atanh(0.44) |
| v_os | input offset of the gain cell | transfer: mean of vtri - vmid at x = +0.44 and -0.44 |
| x_hi, x_lo | comparator turning points in x, delay included | loop: the turning points of vtri - vmid, as x through the DC tanh |
| i_u | unit current at the shaper's output | transfer: (oa - ob) at x = +-0.44 over 4 z(0.44) |
| gain | output current gain G | transfer: change of iout over change of oa - ob between x = -0.44 and +0.44 |
| tau_well | lag of the well loops | transfer: AC at x = -0.15 and +0.15, mean phase of (oa - ob) against vtri at 10 kHz, as one pole |
| tau_out | lag of the output stage | transfer: AC at x = -0.15 and +0.15, mean phase of iout against oa - ob at 10 kHz, as one pole |
| t_ready | enable to bias-ready | loop: rdy against en, with the blocks' own loads |
| tau_cmp, a_loop | switching time and loop gain of the comparator state | fixed at 5 ns and 4 |
| tau_park, tau_off, r_drive | park, reset and pin drive | fixed at 1 us, 1 us and 10 kohm |

The thresholds are taken from the turning points of vtri - vmid and not from x at the comparator's edge (the cmp bench's x_pk), because x lags vtri by about 0.4 us and the ramp runs on for about a microsecond after the edge. The bench prints both. The capacitance is taken against vtri - vmid because vmid moves about 6 mV with vtri (the vmid_ripple row), which shortens the swing that sets the period by about 10%. doc/notes/model-frequency.md gives the first cut that missed this.

## Running it

`make model` compiles build/model/rutsine.osdi. You can load it in any ngspice deck with `pre_osdi build/model/rutsine.osdi` in a `.control` section ahead of the circuit, and give its parameters on the model line:

    Ndut vdd 0 en iout phase ready rutsine
    .model rutsine rutsine_model c_t=3.80p i_rise=4.632n i_fall=4.633n v_s=66.93m
    + v_os=10.3u x_hi=0.4384 x_lo=0.4390 i_u=10.26n gain=6.938 tau_well=4.37u tau_out=6.41u t_ready=120.4u

These are the tt figures. benches/model/model.sp is the deck that the bench runs. To characterise and run the model at one corner, with the transistor comparison, run

    make gds model
    signoff sim signoff/rutsine.toml model --corner tt

The bench writes its decks, logs and records into the run folder and prints the block figures, the model's figures and the transistors'. It takes about three and a half minutes a corner, of which the whole circuit on transistors is about half. `make -j2 model-sweep` runs the model alone over supply and temperature at tt and writes build/model/sweep.csv (doc/notes/model-sweep.md).

## Accuracy

The bench compares the model with the whole circuit on transistors (benches/model/circuit.sp, the sine bench's circuit with the extracted core, enable at 20 us, whole periods from 350 us to 860 us). The model's record is whole periods from 400 us to 1.6 ms. The figures below are from `signoff sim signoff/rutsine.toml model --corner NAME` at each corner, with the core extracted and the other blocks from their schematics, before the control logic was placed in the top level. The run .ci/run on a clean clone of commit 031a4f0, with the routed logic in the circuit, gave the same errors to two digits (model_amp 0.51% to 1.73%, frequency error 0.42% to 0.52%, THD 6.0 dB to 9.4 dB below).

| Corner | Frequency, model (kHz) | transistors (kHz) | error | Peak, model (nA) | transistors (nA) | error | THD, model (dBc) | transistors (dBc) |
|---|---|---|---|---|---|---|---|---|
| tt | 9.609 | 9.566 | +0.44% | 38.23 | 38.54 | 0.82% | -42.8 | -35.5 |
| ss_cold | 9.084 | 9.045 | +0.43% | 38.14 | 38.81 | 1.73% | -40.7 | -32.7 |
| ff_hot | 9.599 | 9.550 | +0.51% | 34.26 | 34.43 | 0.50% | -42.3 | -36.3 |
| ff_cold | 10.797 | 10.752 | +0.41% | 35.55 | 35.95 | 1.13% | -41.4 | -35.4 |
| ss_hot | 8.119 | 8.078 | +0.51% | 39.78 | 40.17 | 0.97% | -44.3 | -35.0 |

The block figures behind them are these.

| Corner | c_t (pF) | i_rise (nA) | v_s (mV) | x_hi | x at the edge | i_u (nA) | G | well pole (kHz) | output pole (kHz) | t_ready (us) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.80 | 4.63 | 66.9 | 0.438 | 0.432 | 10.26 | 6.94 | 36.4 | 24.8 | 120 |
| ss_cold | 3.99 | 4.29 | 60.9 | 0.447 | 0.442 | 10.01 | 6.95 | 40.6 | 24.7 | 150 |
| ff_hot | 3.58 | 4.84 | 76.5 | 0.430 | 0.420 | 9.81 | 6.77 | 30.2 | 21.6 | 102 |
| ff_cold | 3.66 | 4.58 | 60.9 | 0.440 | 0.435 | 9.69 | 6.92 | 36.1 | 26.2 | 101 |
| ss_hot | 3.94 | 4.61 | 76.5 | 0.437 | 0.428 | 10.59 | 6.94 | 35.1 | 21.9 | 83 |

The model's frequency is 0.41% to 0.51% high at every corner and its peak current 0.5% to 1.7% low. The loop deck's schematic blocks run about 1% faster than the whole circuit with the extracted core, and the model about 0.6% slower than the loop deck, which is about 0.15 us at each turn for the comparator state to leave its fold. The rows model_amp (the specification's 5%), model_freq, model_freq_error and model_thd_diff judge these figures in every sign-off.

The model leaves out the following, so you must not take these figures from it: supply current, the output's compliance and its enable and power-down excursions, the output release timer (the model releases iout at bias-ready), noise and mismatch. Its THD is that of the ideal translinear law behind two linear lags. The transistors' THD is 6.0 dB to 9.4 dB higher at the corners, and the core alone shows the same gap (-42 dBc for a quasi-static triangle against -36 dBc at 10 kHz in the shaper bench, doc/shaper.md). Neither one lag nor a lag that grows with the signal reproduced it (doc/notes/model-thd.md). Near the design's turning points the model therefore reads as a lower bound of the distortion, and the row model_thd_diff holds it at 0 dB to 12 dB below the transistors. With the comparator's ratio slipped, so that x turns at about 0.38, the two agree within about 1 dB and the model can read higher (doc/notes/model-fault-cmp-ratio.md).
