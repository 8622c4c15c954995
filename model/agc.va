// AGC macro behavioural model

`include "constants.vams"
`include "disciplines.vams"

module agc(VDD, VSS, EN, IN, VCM, IREF, OUT);
    inout VDD, VSS, EN, IN, VCM, IREF, OUT;
    electrical VDD, VSS, EN, IN, VCM, IREF, OUT;

    // internal states, 1 V stands for 1 uA (wake: 1 V when enabled)
    electrical core, avg, lag, ctl, wake;

    // pins
    parameter real vcm = 0.6;
    parameter real rin = 100;
    parameter real rvcm = 1e3;
    parameter real viref = 0.55;
    parameter real riref = 1e3;

    // gain law OUT/IN = law0 + law1 x + ... + law4 x^4, x = 2 Ic / Io
    parameter real law0 = 0.5;
    parameter real law1 = 0.5;
    parameter real law2 = 0.25;
    parameter real law3 = 0.0833;
    parameter real law4 = 0.0208;

    // static nonlinearity of the input u in uA: s + c2 s^2 with s = tanh(u sqrt(k)) / sqrt(k),
    // c2 and ln k each quadratic in x
    parameter real c2_0 = 0;
    parameter real c2_1 = 0;
    parameter real c2_2 = 0;
    parameter real lnk_0 = -13.8;
    parameter real lnk_1 = 0;
    parameter real lnk_2 = 0;

    // core pole, time constant tau0 + tau1 * gain
    parameter real tau0 = 0 from [0:inf);
    parameter real tau1 = 0;

    // buffer's copy to the detector, detector gain on the rectified mean and its pole
    parameter real kcopy = 1;
    parameter real kdet = 1;
    parameter real pdet = 5e6 from (0:inf);

    // integrator: Io and the balance point against IREF, rates, error limit, its sharpness and the
    // error's lag, clamps
    parameter real io_ratio = 1.5 from (0:inf);
    parameter real balance = 1;
    parameter real wi_down = 0.47e6 from (0:inf);
    parameter real wi_up = 0.47e6 from (0:inf);
    parameter real err_limit = 1e3 from (0:inf);
    parameter real err_sharpness = 8 from [1:inf);
    parameter real err_lag = 0 from [0:inf);
    parameter real clamp_low = 0.8;
    parameter real clamp_high = 2.4;

    // travel of the integrator's state past each clamp before its catch holds it, in units of Io
    parameter real overrun_low = 0 from [0:inf);
    parameter real overrun_high = 0 from [0:inf);

    // delay from EN to a running bias
    parameter real t_wake = 0.3e-6 from (0:inf);

    // control current held here, in A, for the gain-law check; 0 closes the loop
    (* type="instance" *) parameter real ictl_force = 0 from [0:inf);

    real iin, iref, io, ictl, x, gain, tau, c2, scale, u, limited_input, shaped;
    real enable, en_pin, idet, rectified, error, limited, rate, pull, low, high, state, bottom, ceiling;
    real held, lagged, share;

    analog function real softplus;
        input d, w;
        real d, w;
        begin
            if (d > 0)
                softplus = d + w * ln(1 + exp(-d / w));
            else
                softplus = w * ln(1 + exp(d / w));
        end
    endfunction

    analog begin
        // pins held at their quiescent voltages
        I(IN, VSS) <+ (V(IN, VSS) - vcm) / rin;
        I(VCM, VSS) <+ (V(VCM, VSS) - vcm) / rvcm;
        I(IREF, VSS) <+ (V(IREF, VSS) - viref) / riref;
        iin = 1e6 * (V(IN, VSS) - vcm) / rin;
        iref = 1e6 * (V(IREF, VSS) - viref) / riref;
        io = io_ratio * iref;
        if (io < 1e-3)
            io = 1e-3;

        // enable, delayed by the bias start-up
        en_pin = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * V(VDD, VSS)) / 0.03));
        I(wake) <+ V(wake) - en_pin;
        I(wake) <+ t_wake / ln(2) * ddt(V(wake));
        enable = 0.5 * (1 + tanh((V(wake) - 0.5) / 0.05));

        // control current, the integrator's state clamped to the window
        low = clamp_low * io;
        high = clamp_high * io;
        state = V(ctl);
        ictl = low + softplus(state - low, 1e-3) - softplus(state - high, 1e-3);
        if (ictl_force > 0)
            ictl = 1e6 * ictl_force;

        // gain law and nonlinearity of the core and buffer
        x = 2 * (ictl - io) / io;

        // keep Newton's early guesses from overflowing the polynomials
        if (x > 4)
            x = 4;
        if (x < -2)
            x = -2;
        gain = law0 + x * (law1 + x * (law2 + x * (law3 + x * law4)));
        c2 = c2_0 + x * (c2_1 + x * c2_2);
        scale = sqrt(exp(lnk_0 + x * (lnk_1 + x * lnk_2)));
        u = iin;
        limited_input = tanh(u * scale) / scale;
        shaped = limited_input + c2 * limited_input * limited_input;

        // core pole
        tau = tau0 + tau1 * gain;
        if (tau < 0)
            tau = 0;
        I(core) <+ V(core) - enable * gain * shaped;
        I(core) <+ tau * ddt(V(core));
        I(OUT, VSS) <+ -1e-6 * V(core);

        // full-wave detector and its pole
        idet = kcopy * V(core);
        rectified = sqrt(idet * idet + 1e-6) - 1e-3;
        I(avg) <+ V(avg) - enable * kdet * rectified;
        I(avg) <+ ddt(V(avg)) / pdet;

        // integrator with a lagged and limited error, catches and the preset
        bottom = low - overrun_low * io;
        ceiling = high + overrun_high * io;
        error = balance * iref - V(avg);
        I(lag) <+ V(lag) - error;
        I(lag) <+ err_lag * ddt(V(lag));
        lagged = V(lag);
        limited = lagged / pow(1 + pow(abs(lagged) / (err_limit * abs(iref) + 1e-3), err_sharpness), 1 / err_sharpness);
        // blend the two rates over one IREF of error, because a switch at zero error
        // would rectify the detector's ripple into an offset
        share = lagged / (abs(iref) + 1e-3);
        if (share > 1)
            share = 1;
        if (share < -1)
            share = -1;
        rate = (0.5 * (wi_up + wi_down) + 0.5 * (wi_up - wi_down) * share) * limited;
        pull = 1e9 * (softplus(bottom - state, 1e-3) - softplus(state - ceiling, 1e-3));
        held = enable * (rate + pull) + (1 - enable) * 1e8 * (ceiling - state);
        if (ictl_force > 0) begin
            I(ctl) <+ V(ctl) - 1e6 * ictl_force;
        end else begin
            I(ctl) <+ -1e-6 * held;
            I(ctl) <+ 1e-6 * ddt(V(ctl));
        end
    end
endmodule
