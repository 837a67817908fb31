// Kaidet brown-out and power-on reset, behavioural model

`include "disciplines.vams"

module kaidet(vdd, vss, vref, trim0, trim1, trim2, rst_n);
    inout vdd, vss, vref, trim0, trim1, trim2, rst_n;
    electrical vdd, vss, vref, trim0, trim1, trim2, rst_n;
    electrical y;

    // Defaults are the model bench's fit at tt (2026-12-25). The bench fits every
    // parameter again at each corner.

    // tap ratio k(n) at each trim code, reset released
    (* desc="tap ratio, code 0", units="V/V", type="instance" *) parameter real k0 = 0.32468 from (0:1);
    (* desc="tap ratio, code 1", units="V/V", type="instance" *) parameter real k1 = 0.32051 from (0:1);
    (* desc="tap ratio, code 2", units="V/V", type="instance" *) parameter real k2 = 0.31646 from (0:1);
    (* desc="tap ratio, code 3", units="V/V", type="instance" *) parameter real k3 = 0.3125 from (0:1);
    (* desc="tap ratio, code 4", units="V/V", type="instance" *) parameter real k4 = 0.30864 from (0:1);
    (* desc="tap ratio, code 5", units="V/V", type="instance" *) parameter real k5 = 0.30488 from (0:1);
    (* desc="tap ratio, code 6", units="V/V", type="instance" *) parameter real k6 = 0.3012 from (0:1);
    (* desc="tap ratio, code 7", units="V/V", type="instance" *) parameter real k7 = 0.29762 from (0:1);

    // tap ratio drop Δk(n) while reset is asserted
    (* desc="tap ratio drop, code 0", units="V/V", type="instance" *) parameter real dk0 = 0.008076 from [0:0.1);
    (* desc="tap ratio drop, code 1", units="V/V", type="instance" *) parameter real dk1 = 0.008126 from [0:0.1);
    (* desc="tap ratio drop, code 2", units="V/V", type="instance" *) parameter real dk2 = 0.008175 from [0:0.1);
    (* desc="tap ratio drop, code 3", units="V/V", type="instance" *) parameter real dk3 = 0.008222 from [0:0.1);
    (* desc="tap ratio drop, code 4", units="V/V", type="instance" *) parameter real dk4 = 0.008269 from [0:0.1);
    (* desc="tap ratio drop, code 5", units="V/V", type="instance" *) parameter real dk5 = 0.008314 from [0:0.1);
    (* desc="tap ratio drop, code 6", units="V/V", type="instance" *) parameter real dk6 = 0.008358 from [0:0.1);
    (* desc="tap ratio drop, code 7", units="V/V", type="instance" *) parameter real dk7 = 0.0084 from [0:0.1);

    (* desc="comparator input offset", units="V", type="instance" *) parameter real v_os = 0.3m from [-0.1:0.1];
    (* desc="comparator linear input range", units="V", type="instance" *) parameter real v_lin = 10.2m from (0:0.1];
    (* desc="decision time constant", units="s", type="instance" *) parameter real tau = 91.7n from (0:1u];
    (* desc="supply at which the bias is running", units="V", type="instance" *) parameter real v_ready = 1.28 from (0:1.8];
    (* desc="width of the power-on edge", units="V", type="instance" *) parameter real v_w = 20m from (0:0.5];
    (* desc="output resistance", units="Ohm", type="instance" *) parameter real r_out = 391 from (0:inf);

    // smooth logic level of a trim pin, supply floor for the output ratio,
    // and width of the output decision
    localparam real v_logic = 20m;
    localparam real v_floor = 1m;
    localparam real y_w = 10m;

    real v_supply, v_divisor;
    real b0, b1, b2, c0, c1, c2;
    real k_code, dk_code;
    real s, k_eff, v_tap, x;
    real ready, s_target;

    analog begin
        v_supply = V(vdd, vss);

        // trim code
        b0 = 0.5 * (1 + tanh((V(trim0, vss) - 0.5 * v_supply) / v_logic));
        b1 = 0.5 * (1 + tanh((V(trim1, vss) - 0.5 * v_supply) / v_logic));
        b2 = 0.5 * (1 + tanh((V(trim2, vss) - 0.5 * v_supply) / v_logic));
        c0 = 1 - b0;
        c1 = 1 - b1;
        c2 = 1 - b2;

        k_code = c2 * c1 * c0 * k0 + c2 * c1 * b0 * k1 + c2 * b1 * c0 * k2 + c2 * b1 * b0 * k3
               + b2 * c1 * c0 * k4 + b2 * c1 * b0 * k5 + b2 * b1 * c0 * k6 + b2 * b1 * b0 * k7;
        dk_code = c2 * c1 * c0 * dk0 + c2 * c1 * b0 * dk1 + c2 * b1 * c0 * dk2 + c2 * b1 * b0 * dk3
                + b2 * c1 * c0 * dk4 + b2 * c1 * b0 * dk5 + b2 * b1 * c0 * dk6 + b2 * b1 * b0 * dk7;

        // tap with output feedback
        // The divisor is a smooth max of vdd and zero, so s stays finite from vdd = 0 V.
        v_divisor = 0.5 * (v_supply + sqrt(v_supply * v_supply + v_floor * v_floor));
        s = V(rst_n, vss) / v_divisor;
        k_eff = k_code - dk_code * (1 - s);
        v_tap = k_eff * v_supply;

        // comparator
        x = tanh((V(vref, vss) - v_tap - v_os) / v_lin);

        // delay pole, tau dy/dt + y = x
        I(y, vss) <+ V(y, vss) - x;
        I(y, vss) <+ ddt(tau * V(y, vss));

        // power-on hold and output decision
        // Stage2 and the driver decide within a few percent of the preamp's swing, so s
        // follows the sign of y. The hysteresis then acts after the decision, as in the
        // transistors, and the thresholds are those of k(n) and dk(n) themselves.
        ready = 0.5 * (1 + tanh((v_supply - v_ready) / v_w));
        s_target = 0.5 * (1 - tanh(V(y, vss) / y_w)) * ready;

        // output
        // A pull-up from vdd and a pull-down to vss, in the ratio s_target to 1 - s_target, make a
        // source of s_target * vdd behind r_out. We split it so that the load is charged from vdd.
        I(vdd, rst_n) <+ s_target * V(vdd, rst_n) / r_out;
        I(rst_n, vss) <+ (1 - s_target) * V(rst_n, vss) / r_out;
    end
endmodule
