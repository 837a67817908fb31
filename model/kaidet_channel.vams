// Kaidet channel equations, included inside a module's body
//
// The including module declares vdd and vss and the local parameters c_n, t_clip
// and w_clip. The macros expand to contributions, so each is used once per
// channel and its node arguments must be internal nodes of that channel.

// smooth logic level of a pin on the supply, exact at CMOS levels
analog function real logic_level;
    input v, supply, width;
    real v, supply, width;
    begin
        logic_level = 0.5 * (1 + tanh((v - 0.5 * supply) / width));
    end
endfunction

// fast-mode value moved towards its low-power value by mode (0 to 1)
analog function real by_mode;
    input fast, low_power, mode;
    real fast, low_power, mode;
    begin
        by_mode = fast + mode * (low_power - fast);
    end
endfunction

// one of eight values picked by three smooth trim bits
analog function real by_code;
    input b0, b1, b2, v0, v1, v2, v3, v4, v5, v6, v7;
    real b0, b1, b2, v0, v1, v2, v3, v4, v5, v6, v7;
    real c0, c1, c2;
    begin
        c0 = 1 - b0;
        c1 = 1 - b1;
        c2 = 1 - b2;
        by_code = c2 * c1 * c0 * v0 + c2 * c1 * b0 * v1 + c2 * b1 * c0 * v2 + c2 * b1 * b0 * v3
                + b2 * c1 * c0 * v4 + b2 * c1 * b0 * v5 + b2 * b1 * c0 * v6 + b2 * b1 * b0 * v7;
    end
endfunction

// a clip that conducts as a diode of width w_clip beyond its level
analog function real softplus;
    input x;
    real x;
    begin
        if (x > 0)
            softplus = x + ln(1 + exp(-x));
        else
            softplus = ln(1 + exp(x));
    end
endfunction

// divider: tau du/dt + u = supply
`define KAIDET_TAP_LAG(u, supply, tau) \
        I(u, vss) <+ c_n * (V(u, vss) - (supply)) / (tau); \
        I(u, vss) <+ ddt(c_n * V(u, vss));

// preamp: dy/dt = -rate tanh(od/sat) - (y - trip)/tau, held between lo and hi
`define KAIDET_PREAMP(y, od, rate, sat, tau, trip, hi, lo) \
        I(y, vss) <+ ddt(c_n * V(y, vss)); \
        I(y, vss) <+ c_n * (rate) * tanh((od) / (sat)); \
        I(y, vss) <+ c_n * (V(y, vss) - (trip)) / (tau); \
        I(y, vss) <+ c_n * w_clip / t_clip * softplus((V(y, vss) - (hi)) / w_clip); \
        I(y, vss) <+ -c_n * w_clip / t_clip * softplus(((lo) - V(y, vss)) / w_clip);

// power-on hold: r rises in rise while on, falls in fall otherwise, held between 0 and 1
`define KAIDET_HOLD(r, on, rise, fall) \
        I(r, vss) <+ ddt(c_n * V(r, vss)); \
        I(r, vss) <+ -c_n * (0.5 / (rise) * (on) - 0.5 / (fall) * (1 - (on))); \
        I(r, vss) <+ c_n * w_clip / t_clip * softplus((V(r, vss) - 1) / w_clip); \
        I(r, vss) <+ -c_n * w_clip / t_clip * softplus(-V(r, vss) / w_clip);

// stage2 and driver: dec/ln 2 dz/dt + z = decided
`define KAIDET_DECISION(z, decided, dec) \
        I(z, vss) <+ c_n * (V(z, vss) - (decided)) * ln(2) / (dec); \
        I(z, vss) <+ ddt(c_n * V(z, vss));

// A pull-up from vdd and a pull-down to vss, in the ratio level to 1 - level, make a
// source of level * vdd behind r. It is split so that the load is charged from vdd.
`define KAIDET_OUTPUT(out, level, r) \
        I(vdd, out) <+ (level) * V(vdd, out) / (r); \
        I(out, vss) <+ (1 - (level)) * V(out, vss) / (r);
