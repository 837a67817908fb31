// Kaidet brown-out and power-on reset, behavioural model
//
// Four states, each a block of the transistors:
//   u  the divider's tap lag, tau_div du/dt = vdd - u
//   y  the preamp's output, a clipped integrator of the overdrive
//   z  stage2 and the driver, a lag on the decision y < y_trip
//   r  the power-on hold, sense charged and discharged between 0 and 1
// Each is an internal node whose charge is c_n times its voltage, so that the
// integrator's currents stay near those of the circuit.

`include "disciplines.vams"

module kaidet(vdd, vss, vref, trim0, trim1, trim2, lp, rst_n);
    inout vdd, vss, vref, trim0, trim1, trim2, lp, rst_n;
    electrical vdd, vss, vref, trim0, trim1, trim2, lp, rst_n;
    electrical u, y, z, r;

    // Defaults are the fits of the model and model_lp benches at tt (2026-12-26). The
    // benches fit every parameter again at each corner and print it.

    // divider: tap ratio k(n) at each trim code, reset released
    (* desc="tap ratio, code 0", units="V/V", type="instance" *) parameter real k0 = 0.324683 from (0:1);
    (* desc="tap ratio, code 1", units="V/V", type="instance" *) parameter real k1 = 0.320515 from (0:1);
    (* desc="tap ratio, code 2", units="V/V", type="instance" *) parameter real k2 = 0.316455 from (0:1);
    (* desc="tap ratio, code 3", units="V/V", type="instance" *) parameter real k3 = 0.312502 from (0:1);
    (* desc="tap ratio, code 4", units="V/V", type="instance" *) parameter real k4 = 0.308641 from (0:1);
    (* desc="tap ratio, code 5", units="V/V", type="instance" *) parameter real k5 = 0.304871 from (0:1);
    (* desc="tap ratio, code 6", units="V/V", type="instance" *) parameter real k6 = 0.3012 from (0:1);
    (* desc="tap ratio, code 7", units="V/V", type="instance" *) parameter real k7 = 0.297613 from (0:1);

    // divider: tap ratio drop dk(n) while reset is asserted
    (* desc="tap ratio drop, code 0", units="V/V", type="instance" *) parameter real dk0 = 0.008079 from [0:0.1);
    (* desc="tap ratio drop, code 1", units="V/V", type="instance" *) parameter real dk1 = 0.008128 from [0:0.1);
    (* desc="tap ratio drop, code 2", units="V/V", type="instance" *) parameter real dk2 = 0.008177 from [0:0.1);
    (* desc="tap ratio drop, code 3", units="V/V", type="instance" *) parameter real dk3 = 0.008224 from [0:0.1);
    (* desc="tap ratio drop, code 4", units="V/V", type="instance" *) parameter real dk4 = 0.00827 from [0:0.1);
    (* desc="tap ratio drop, code 5", units="V/V", type="instance" *) parameter real dk5 = 0.008315 from [0:0.1);
    (* desc="tap ratio drop, code 6", units="V/V", type="instance" *) parameter real dk6 = 0.008359 from [0:0.1);
    (* desc="tap ratio drop, code 7", units="V/V", type="instance" *) parameter real dk7 = 0.008402 from [0:0.1);

    // divider: the tap's lag behind vdd, and how far its speed-up capacitor puts it ahead
    (* desc="tap lag time constant", units="s", type="instance" *) parameter real tau_div = 55.0n from (0:10u];
    (* desc="tap lead, fraction of vdd - u", units="V/V", type="instance" *) parameter real a_lead = 0.0340 from [-100:100];

    // preamp: offset, transconductance, clip levels and output time constant, fast mode
    (* desc="comparator input offset", units="V", type="instance" *) parameter real v_os = 0.321m from [-0.1:0.1];
    (* desc="output slew rate at full overdrive", units="V/s", type="instance" *) parameter real s_out = 97.1M from (0:inf);
    (* desc="overdrive at which the transconductance saturates", units="V", type="instance" *) parameter real v_sat = 104.2m from (0:1];
    (* desc="output time constant, C/g_o", units="s", type="instance" *) parameter real tau_out = 302n from (0:1m];
    (* desc="output high clip level", units="V", type="instance" *) parameter real y_hi = 0.983 from (0:1.8];
    (* desc="output low clip level", units="V", type="instance" *) parameter real y_lo = 0.107 from [0:1.8];
    (* desc="output level at which stage2 trips", units="V", type="instance" *) parameter real y_trip = 0.649 from (0:1.8];
    (* desc="delay of stage2 and the driver", units="s", type="instance" *) parameter real t_dec = 35.2n from (0:1u];

    // the same in low-power mode
    (* desc="comparator input offset, lp", units="V", type="instance" *) parameter real v_os_lp = 1.18m from [-0.1:0.1];
    (* desc="output slew rate at full overdrive, lp", units="V/s", type="instance" *) parameter real s_out_lp = 9.95M from (0:inf);
    (* desc="overdrive at which the transconductance saturates, lp", units="V", type="instance" *) parameter real v_sat_lp = 83.6m from (0:1];
    (* desc="output time constant, lp", units="s", type="instance" *) parameter real tau_out_lp = 1.162u from (0:1m];
    (* desc="output high clip level, lp", units="V", type="instance" *) parameter real y_hi_lp = 0.868 from (0:1.8];
    (* desc="output low clip level, lp", units="V", type="instance" *) parameter real y_lo_lp = 0.0707 from [0:1.8];
    (* desc="output level at which stage2 trips, lp", units="V", type="instance" *) parameter real y_trip_lp = 0.539 from (0:1.8];
    (* desc="delay of stage2 and the driver, lp", units="s", type="instance" *) parameter real t_dec_lp = 200n from (0:10u];

    // power-on hold and reference check
    (* desc="supply at which the bias is running", units="V", type="instance" *) parameter real v_ready = 1.263 from (0:1.8];
    (* desc="width of the power-on edge", units="V", type="instance" *) parameter real v_w = 0.15m from (0:0.5];
    (* desc="ready falling lag", units="s", type="instance" *) parameter real t_fall = 769n from (0:100u];
    (* desc="ready rising lag", units="s", type="instance" *) parameter real t_rise = 979n from (0:100u];
    (* desc="supply at which the bias is running, lp", units="V", type="instance" *) parameter real v_ready_lp = 0.996 from (0:1.8];
    (* desc="ready falling lag, lp", units="s", type="instance" *) parameter real t_fall_lp = 192n from (0:100u];
    (* desc="ready rising lag, lp", units="s", type="instance" *) parameter real t_rise_lp = 9.27u from (0:100u];
    (* desc="reference check ratio, reset released", units="V/V", type="instance" *) parameter real k_ok = 0.198409 from (0:1);
    (* desc="reference check ratio, reset held", units="V/V", type="instance" *) parameter real k_ok_hold = 0.208898 from (0:1);
    (* desc="reference check offset", units="V", type="instance" *) parameter real v_os_ok = 26.4m from [-0.2:0.2];
    (* desc="reference check offset, lp", units="V", type="instance" *) parameter real v_os_ok_lp = 38.1m from [-0.2:0.2];

    // supply current and output
    (* desc="quiescent current from vdd", units="A", type="instance" *) parameter real i_q = 18.2u from [0:1m];
    (* desc="quiescent current from vdd, lp", units="A", type="instance" *) parameter real i_q_lp = 3.70u from [0:1m];
    (* desc="output resistance", units="Ohm", type="instance" *) parameter real r_out = 391 from (0:inf);

    // smooth logic level of a pin, supply floor for the output ratio, width of a
    // decision, width of the reference check, and the internal nodes' capacitance
    // and clip time constant
    localparam real v_logic = 20m;
    localparam real v_floor = 1m;
    localparam real y_w = 2m;
    localparam real v_ok_w = 2m;
    localparam real c_n = 1p;
    localparam real t_clip = 0.1n;
    localparam real w_clip = 1m;

`include "kaidet_channel.vams"

    real v_supply, v_divisor, mode, b0, b1, b2;
    real k_code, dk_code, s, k_eff, v_tap, v_od;
    real ready, on_supply, v_ok, on_ref, on, decided, x, s_target;

    analog begin
        v_supply = V(vdd, vss);
        mode = logic_level(V(lp, vss), v_supply, v_logic);

        // divider
        // The divisor is a smooth max of vdd and zero, so s stays finite from vdd = 0 V.
        b0 = logic_level(V(trim0, vss), v_supply, v_logic);
        b1 = logic_level(V(trim1, vss), v_supply, v_logic);
        b2 = logic_level(V(trim2, vss), v_supply, v_logic);
        k_code = by_code(b0, b1, b2, k0, k1, k2, k3, k4, k5, k6, k7);
        dk_code = by_code(b0, b1, b2, dk0, dk1, dk2, dk3, dk4, dk5, dk6, dk7);
        `KAIDET_TAP_LAG(u, v_supply, tau_div)
        v_divisor = 0.5 * (v_supply + sqrt(v_supply * v_supply + v_floor * v_floor));
        s = V(rst_n, vss) / v_divisor;
        k_eff = k_code - dk_code * (1 - s);
        v_tap = k_eff * (v_supply + a_lead * (v_supply - V(u, vss)));

        // preamp
        v_od = V(vref, vss) - v_tap - by_mode(v_os, v_os_lp, mode);
        `KAIDET_PREAMP(y, v_od, by_mode(s_out, s_out_lp, mode), by_mode(v_sat, v_sat_lp, mode),
            by_mode(tau_out, tau_out_lp, mode), by_mode(y_trip, y_trip_lp, mode),
            by_mode(y_hi, y_hi_lp, mode), by_mode(y_lo, y_lo_lp, mode))

        // power-on hold and reference check
        ready = 0.5 * (1 + tanh((V(r, vss) - 0.5) / y_w));
        on_supply = 0.5 * (1 + tanh((v_supply - by_mode(v_ready, v_ready_lp, mode)) / v_w));
        v_ok = v_supply * (k_ok_hold + ready * (k_ok - k_ok_hold)) + by_mode(v_os_ok, v_os_ok_lp, mode);
        on_ref = 0.5 * (1 + tanh((V(vref, vss) - v_ok) / v_ok_w));
        on = on_supply * on_ref;
        `KAIDET_HOLD(r, on, by_mode(t_rise, t_rise_lp, mode), by_mode(t_fall, t_fall_lp, mode))

        // stage2 and driver
        decided = 0.5 * (1 + tanh((V(y, vss) - by_mode(y_trip, y_trip_lp, mode)) / y_w));
        `KAIDET_DECISION(z, decided, by_mode(t_dec, t_dec_lp, mode))
        x = 0.5 * (1 + tanh((V(z, vss) - 0.5) / y_w));
        s_target = x * ready;
        `KAIDET_OUTPUT(rst_n, s_target, r_out)

        // quiescent current, drawn once the supply has passed v_ready
        I(vdd, vss) <+ by_mode(i_q, i_q_lp, mode) * on_supply;
    end
endmodule
