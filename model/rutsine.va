// rutsine behavioural model

`include "constants.vams"
`include "disciplines.vams"

module rutsine_model(vdd, vss, en, iout, phase, bias_ready);
    inout vdd, vss, en, iout, phase, bias_ready;
    electrical vdd, vss, en, iout, phase, bias_ready;

    // bias-ready state, comparator state, timing node (vtri - vmid), x as
    // the shaper's wells follow it
    electrical ready, state, ramp, well, drive;

    // timing capacitor and its charge and discharge currents
    parameter real c_t = 3.5e-12 from (0:inf);
    parameter real i_rise = 4.7e-9 from (0:inf);
    parameter real i_fall = 4.7e-9 from (0:inf);

    // gain cell, x = tanh((vtri - vmid - v_os) / v_s)
    parameter real v_s = 0.067 from (0:inf);
    parameter real v_os = 0;

    // comparator turning points in x, delay included
    parameter real x_hi = 0.43 from (0:1);
    parameter real x_lo = 0.43 from (0:1);

    // shaper unit current and well loop lag, output current gain and lag
    parameter real i_u = 9.3e-9 from (0:inf);
    parameter real tau_well = 2e-6 from [0:inf);
    parameter real gain = 7 from (0:inf);
    parameter real tau_out = 6e-6 from [0:inf);

    // enable to bias-ready
    parameter real t_ready = 80e-6 from (0:inf);

    // Keep the comparator's switching short against its delay, which the
    // turning points already hold. a_loop sets how far it is bistable.
    parameter real tau_cmp = 5e-9 from (0:inf);
    parameter real a_loop = 4 from (1:inf);
    parameter real tau_park = 1e-6 from (0:inf);
    parameter real tau_off = 1e-6 from (0:inf);
    parameter real v_logic = 0.02 from (0:inf);
    parameter real r_drive = 10e3 from (0:inf);

    real supply, enable, released, charging;
    real fold, centre, half, u, x, z;

    analog begin
        supply = V(vdd, vss);

        // enable and bias-ready
        // The ready state is first order and crosses one half exactly t_ready
        // after en rises. It falls back within tau_off of en falling.
        enable = 0.5 * (1 + tanh((V(en, vss) - 0.5 * supply) / v_logic));
        I(ready) <+ t_ready / ln(2) * ddt(V(ready))
            - (enable - V(ready)) * (enable + (1 - enable) * t_ready / (ln(2) * tau_off));
        released = 0.5 * (1 + tanh((V(ready) - 0.5) / 0.005));

        // gain cell
        x = tanh((V(ramp) - v_os) / v_s);

        // comparator, a bistable state between -1 (discharge) and +1 (charge)
        // tau ds/dt = tanh(A (s - k u)) - s loses its charging branch at u = 1
        // and its discharging branch at u = -1, where k is the fold of the
        // loop gain A. Until bias-ready the state is held at +1.
        fold = sqrt(1 - 1 / a_loop) - atanh(sqrt(1 - 1 / a_loop)) / a_loop;
        centre = 0.5 * (x_hi - x_lo);
        half = 0.5 * (x_hi + x_lo);
        u = (x - centre) / half;
        I(state) <+ tau_cmp * ddt(V(state))
            - released * (tanh(a_loop * (V(state) - fold * u)) - V(state))
            - (1 - released) * (1 - V(state));
        charging = 0.5 * (1 + tanh(5 * V(state)));

        // timing capacitor, parked at vmid until bias-ready
        I(ramp) <+ ddt(c_t * V(ramp))
            - released * (i_rise * charging - i_fall * (1 - charging))
            + (1 - released) * c_t / tau_park * V(ramp);

        // shaper behind its well loops, and the output stage
        // iout = -2 G Iu z, so the output sinks current while the triangle
        // is above vmid, as the transistors do.
        I(well) <+ tau_well * ddt(V(well)) + V(well) - x;
        z = (V(well) - pow(V(well), 3)) / (1 + V(well) * V(well));
        I(drive) <+ tau_out * ddt(V(drive)) + V(drive) - z;
        I(iout, vss) <+ 2 * gain * i_u * V(drive) * released;

        // phase high while charging, bias_ready high once ready
        I(phase, vss) <+ (V(phase, vss) - supply * charging) / r_drive;
        I(bias_ready, vss) <+ (V(bias_ready, vss) - supply * released) / r_drive;
    end
endmodule
