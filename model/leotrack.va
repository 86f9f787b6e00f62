// Averaged model of the leotrack supply modulator, parameters from block simulations
`include "disciplines.vams"
`include "constants.vams"

module leotrack_avg(vdd, vss, vref, vout, lx);
    inout vdd, vss, vref, vout, lx;
    electrical vdd, vss, vref, vout, lx;
    electrical y, w, lin, sense;

    // LINEAR STAGE
    parameter real gain = 2.0;               // feedback divider
    parameter real f0 = 20e6 from (0:inf);   // closed-loop pole pair
    parameter real q = 0.7 from (0:inf);
    parameter real main_slew_up = 10e6 from (0:inf);     // V/s at the output, main path alone
    parameter real main_slew_down = 15e6 from (0:inf);
    parameter real boost_gain_up = 50e6 from [0:inf);    // V/s of slope per volt of lag
    parameter real boost_gain_down = 50e6 from [0:inf);
    parameter real dead_zone_up = 60e-3 from [0:inf);    // output lag before the booster acts
    parameter real dead_zone_down = 60e-3 from [0:inf);
    parameter real boost_knee = 10e-3 from (0:inf);      // V of lag over which it turns on
    parameter real headroom_p = 0.3 from [0:inf);  // below VDD at 50 mA sourced
    parameter real headroom_n = 0.3 from [0:inf);  // above VSS at 50 mA sunk
    parameter real r_out = 0.1 from [0:inf);       // closed-loop output impedance
    parameter real l_eff = 50e-9 from (0:inf);

    // BUCK AND LOOP
    parameter real window = 12.5e-3 from (0:inf);      // comparator window, V at its input
    parameter real sense_gain = 0.34 from (0:inf);     // sense voltage per ampere of i_lin
    parameter real delay = 40e-9 from (0:inf);         // threshold-to-LX delay
    parameter real inductance = 10e-6 from (0:inf);
    parameter real r_coil = 0.25 from [0:inf);
    parameter real ron_p = 1.0 from [0:inf);
    parameter real ron_n = 0.7 from [0:inf);

    // SUPPLY CURRENT
    parameter real i_quiescent = 3e-3 from [0:inf);   // whole macro, BUCK_EN low, 1.6 V
    parameter real i_class_ab = 1.4e-3 from (0:inf);  // output pair, i_p * i_n = i_class_ab^2
    parameter real e_switch = 0.5e-9 from [0:inf);    // switching energy per cycle, J
    parameter real i_static_high = 0.5e-3;            // stage with LX at VDD, beyond i_quiescent
    parameter real i_static_low = 0.5e-3;             // stage with LX at VSS, beyond i_quiescent

    real vsupply, target, lag, rate, slope_limit, boost, top, bottom, v_lin;
    real i_lin, i_coil, i_window, ripple, x, t, duty, r_on;
    real pull_lo, pull_hi, source_avg, i_supply;
    (*desc="switching rate of the loop", units="Hz"*) real frequency;
    (*desc="supply current of the power stage", units="A"*) real i_stage;

    // Class-AB pMOS current at output current z, integrated over z (closed form of
    // the geometric-mean law)
    analog function real pmos_integral;
        input z, ib;
        real z, ib, s;
        begin
            s = sqrt(z * z / 4 + ib * ib);
            pmos_integral = z * z / 4 + z * s / 2 + ib * ib * ln(z / 2 + s);
        end
    endfunction

    // Smooth ramp, log(1 + exp(u)) with its tail written out
    analog function real softplus;
        input u;
        real u;
        begin
            if (u > 30)
                softplus = u;
            else
                softplus = ln(1 + exp(u));
        end
    endfunction

    // Slope added by the booster for a lag x in its own direction, zero inside the dead
    // zone and the gain beyond it. It is left unsaturated because the lag on a full step
    // understates the error that the booster's pair sees there.
    analog function real booster;
        input x, gain, dead, knee;
        real x, gain, dead, knee;
        begin
            booster = gain * knee * softplus((x - dead) / knee);
        end
    endfunction

    analog begin
        vsupply = V(vdd, vss);

        // SENSED CURRENT
        // The comparator sees i_lin through the replica and its own delay, modelled as
        // a first-order lag because the model may carry no event or delay line.
        i_lin = I(lin, vout);
        i_coil = -I(lx, vss);
        I(sense, vss) <+ V(sense, vss) + delay * ddt(V(sense, vss)) - i_lin;

        // RIPPLE
        i_window = window / sense_gain;
        ripple = i_window + vsupply * delay / inductance;

        // DUTY
        // The hysteretic loop drives the coil at full slope once i_lin leaves the window
        // and holds the duty at VOUT / VDD inside it. The blend is smooth and equals
        // VOUT / VDD at zero sensed current.
        x = 2 * V(sense, vss) / i_window;
        t = tanh(x);
        duty = (V(vout, vss) + t * ((vsupply - V(vout, vss)) * (1 + t) / 2
               + V(vout, vss) * (1 - t) / 2)) / max(vsupply, 0.1);
        duty = min(max(duty, 0), 1);
        r_on = duty * ron_p + (1 - duty) * ron_n;
        V(lx, vss) <+ duty * vsupply - r_on * i_coil;

        // LINEAR STAGE
        // Two poles. The main path holds the slope that the pole pair asks for softly to its
        // own slew in each direction, and the booster adds slope once the lag leaves its
        // dead zone. The states are scaled by 1 ns so that their residuals stay near a
        // milliampere.
        target = gain * V(vref, vss);
        lag = target - V(y, vss);
        rate = 2 * `M_PI * f0 * V(w, vss);
        slope_limit = (main_slew_up + main_slew_down) / 2
                      + (main_slew_up - main_slew_down) / 2 * tanh(rate / 1e6);
        boost = booster(lag, boost_gain_up, dead_zone_up, boost_knee)
                - booster(-lag, boost_gain_down, dead_zone_down, boost_knee);
        I(y, vss) <+ 1e-9 * (ddt(V(y, vss)) - slope_limit * tanh(rate / slope_limit) - boost);
        I(w, vss) <+ 1e-9 * (ddt(V(w, vss)) - 2 * `M_PI * f0 * (target - V(y, vss) - V(w, vss) / q));

        // Headroom
        top = vsupply - headroom_p;
        bottom = headroom_n;
        pull_hi = 0.02 * softplus((V(y, vss) - top) / 0.02);
        pull_lo = 0.02 * softplus((bottom - V(y, vss)) / 0.02);
        v_lin = V(y, vss) - pull_hi + pull_lo;

        // Output impedance of the closed loop
        V(lin, vss) <+ v_lin;
        V(lin, vout) <+ r_out * I(lin, vout) + l_eff * ddt(I(lin, vout));

        // SUPPLY CURRENT
        // The loop switches at D (VDD - VOUT - L s_load) / (L dI) for a load current
        // slope s_load, which is D (1 - D) VDD / (L dI) at the local duty. That is the
        // DC rate at D = VOUT / VDD, and it falls to zero where the duty saturates and
        // the coil slews at full slope with the loop locked to the envelope.
        frequency = duty * (1 - duty) * max(vsupply, 0) / (inductance * ripple);

        // The power stage draws the coil's input current, the ripple's conduction loss
        // in the switches, its switching energy per cycle over the supply, and in each
        // phase the leakage of the clamp facing the other rail. The quiescent current
        // already holds the stage's leakage with LX at 1.6 V.
        i_stage = duty * i_coil + ripple * ripple / 12 * r_on / max(vsupply, 0.1)
                  + frequency * e_switch / max(vsupply, 0.1)
                  + duty * i_static_high + (1 - duty) * i_static_low;

        // The pMOS current of the output pair averaged over the ripple triangle, which
        // is its operating bias, plus the macro's other bias, the ripple's loss in the
        // coil and the power stage. The quiescent current already holds the pair's
        // idle current, which is taken out.
        source_avg = (pmos_integral(i_lin + ripple / 2, i_class_ab)
                      - pmos_integral(i_lin - ripple / 2, i_class_ab)) / ripple;
        i_supply = i_quiescent - i_class_ab + source_avg
                   + ripple * ripple / 12 * r_coil / max(vsupply, 0.1) + i_stage;
        I(vdd, vss) <+ i_supply;
    end
endmodule
