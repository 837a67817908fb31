// Kaidet dual-domain variant, behavioural model: the core channel of kaidet.va and an io channel on vddio

`include "disciplines.vams"

module kaidet_dual(vdd, vss, vddio, vref, trim0, trim1, trim2, io_trim0, io_trim1, io_trim2, lp, rst_n, io_rst_n);
    inout vdd, vss, vddio, vref, trim0, trim1, trim2, io_trim0, io_trim1, io_trim2, lp, rst_n, io_rst_n;
    electrical vdd, vss, vddio, vref, trim0, trim1, trim2, io_trim0, io_trim1, io_trim2, lp, rst_n, io_rst_n;
    electrical u, y, z, r;
    electrical io_u, io_y, io_z, io_r;

    // Defaults are the fit of make model-dual at tt (2026-12-26): the core channel
    // from the model bench, the io channel from its own block runs. The core channel's
    // low-power values are the model_lp bench's fit at tt. The io channel's low-power
    // values are placeholders that were not fitted.

    // core divider: tap ratio k(n) at each trim code, reset released
    (* desc="tap ratio, code 0", units="V/V", type="instance" *) parameter real k0 = 0.324683 from (0:1);
    (* desc="tap ratio, code 1", units="V/V", type="instance" *) parameter real k1 = 0.320515 from (0:1);
    (* desc="tap ratio, code 2", units="V/V", type="instance" *) parameter real k2 = 0.316455 from (0:1);
    (* desc="tap ratio, code 3", units="V/V", type="instance" *) parameter real k3 = 0.312502 from (0:1);
    (* desc="tap ratio, code 4", units="V/V", type="instance" *) parameter real k4 = 0.308641 from (0:1);
    (* desc="tap ratio, code 5", units="V/V", type="instance" *) parameter real k5 = 0.304871 from (0:1);
    (* desc="tap ratio, code 6", units="V/V", type="instance" *) parameter real k6 = 0.3012 from (0:1);
    (* desc="tap ratio, code 7", units="V/V", type="instance" *) parameter real k7 = 0.297613 from (0:1);

    // core divider: tap ratio drop dk(n) while reset is asserted
    (* desc="tap ratio drop, code 0", units="V/V", type="instance" *) parameter real dk0 = 0.008079 from [0:0.1);
    (* desc="tap ratio drop, code 1", units="V/V", type="instance" *) parameter real dk1 = 0.008128 from [0:0.1);
    (* desc="tap ratio drop, code 2", units="V/V", type="instance" *) parameter real dk2 = 0.008177 from [0:0.1);
    (* desc="tap ratio drop, code 3", units="V/V", type="instance" *) parameter real dk3 = 0.008224 from [0:0.1);
    (* desc="tap ratio drop, code 4", units="V/V", type="instance" *) parameter real dk4 = 0.00827 from [0:0.1);
    (* desc="tap ratio drop, code 5", units="V/V", type="instance" *) parameter real dk5 = 0.008315 from [0:0.1);
    (* desc="tap ratio drop, code 6", units="V/V", type="instance" *) parameter real dk6 = 0.008359 from [0:0.1);
    (* desc="tap ratio drop, code 7", units="V/V", type="instance" *) parameter real dk7 = 0.008402 from [0:0.1);

    // core divider: lag and lead
    (* desc="tap lag time constant", units="s", type="instance" *) parameter real tau_div = 54.7946n from (0:10u];
    (* desc="tap lead, fraction of vdd - u", units="V/V", type="instance" *) parameter real a_lead = 0.0339601 from (-1:10];

    // core preamp, fast mode
    (* desc="comparator input offset", units="V", type="instance" *) parameter real v_os = 298.183u from [-0.1:0.1];
    (* desc="output slew rate at full overdrive", units="V/s", type="instance" *) parameter real s_out = 97.1794M from (0:inf);
    (* desc="overdrive at which the transconductance saturates", units="V", type="instance" *) parameter real v_sat = 104.188m from (0:1];
    (* desc="output time constant, C/g_o", units="s", type="instance" *) parameter real tau_out = 302.049n from (0:1m];
    (* desc="output high clip level", units="V", type="instance" *) parameter real y_hi = 0.983089 from (0:1.8];
    (* desc="output low clip level", units="V", type="instance" *) parameter real y_lo = 0.106741 from [0:1.8];
    (* desc="output level at which stage2 trips", units="V", type="instance" *) parameter real y_trip = 0.648824 from (0:1.8];
    (* desc="delay of stage2 and the driver", units="s", type="instance" *) parameter real t_dec = 35.3204n from (0:1u];

    // core preamp, low-power mode
    (* desc="comparator input offset, lp", units="V", type="instance" *) parameter real v_os_lp = 1.16m from [-0.1:0.1];
    (* desc="output slew rate at full overdrive, lp", units="V/s", type="instance" *) parameter real s_out_lp = 9.78M from (0:inf);
    (* desc="overdrive at which the transconductance saturates, lp", units="V", type="instance" *) parameter real v_sat_lp = 83.6m from (0:1];
    (* desc="output time constant, lp", units="s", type="instance" *) parameter real tau_out_lp = 1.133u from (0:1m];
    (* desc="output high clip level, lp", units="V", type="instance" *) parameter real y_hi_lp = 0.868 from (0:1.8];
    (* desc="output low clip level, lp", units="V", type="instance" *) parameter real y_lo_lp = 0.0707 from [0:1.8];
    (* desc="output level at which stage2 trips, lp", units="V", type="instance" *) parameter real y_trip_lp = 0.538 from (0:1.8];
    (* desc="delay of stage2 and the driver, lp", units="s", type="instance" *) parameter real t_dec_lp = 198n from (0:10u];

    // core power-on hold and reference check
    (* desc="supply at which the bias is running", units="V", type="instance" *) parameter real v_ready = 1.27229 from (0:1.8];
    (* desc="width of the power-on edge", units="V", type="instance" *) parameter real v_w = 145.743u from (0:0.5];
    (* desc="ready falling lag", units="s", type="instance" *) parameter real t_fall = 748.061n from (0:100u];
    (* desc="ready rising lag", units="s", type="instance" *) parameter real t_rise = 970.966n from (0:100u];
    (* desc="supply at which the bias is running, lp", units="V", type="instance" *) parameter real v_ready_lp = 0.996 from (0:1.8];
    (* desc="ready falling lag, lp", units="s", type="instance" *) parameter real t_fall_lp = 4.31u from (0:100u];
    (* desc="ready rising lag, lp", units="s", type="instance" *) parameter real t_rise_lp = 9.18u from (0:100u];
    (* desc="reference check ratio, reset released", units="V/V", type="instance" *) parameter real k_ok = 0.198409 from (0:1);
    (* desc="reference check ratio, reset held", units="V/V", type="instance" *) parameter real k_ok_hold = 0.208898 from (0:1);
    (* desc="reference check offset", units="V", type="instance" *) parameter real v_os_ok = 26.3527m from [-0.2:0.2];
    (* desc="reference check offset, lp", units="V", type="instance" *) parameter real v_os_ok_lp = 38.1m from [-0.2:0.2];

    // supply current of the whole variant and the core output
    (* desc="quiescent current from vdd", units="A", type="instance" *) parameter real i_q = 30.7251u from [0:1m];
    (* desc="quiescent current from vdd, lp", units="A", type="instance" *) parameter real i_q_lp = 5.91525u from [0:1m];
    (* desc="output resistance", units="Ohm", type="instance" *) parameter real r_out = 390.867 from (0:inf);

    // io divider: tap ratio of vddio at each io code, and its drop while io reset is asserted
    (* desc="io tap ratio, code 0", units="V/V", type="instance" *) parameter real io_k0 = 0.196849 from (0:1);
    (* desc="io tap ratio, code 1", units="V/V", type="instance" *) parameter real io_k1 = 0.193797 from (0:1);
    (* desc="io tap ratio, code 2", units="V/V", type="instance" *) parameter real io_k2 = 0.190838 from (0:1);
    (* desc="io tap ratio, code 3", units="V/V", type="instance" *) parameter real io_k3 = 0.18797 from (0:1);
    (* desc="io tap ratio, code 4", units="V/V", type="instance" *) parameter real io_k4 = 0.185185 from (0:1);
    (* desc="io tap ratio, code 5", units="V/V", type="instance" *) parameter real io_k5 = 0.18248 from (0:1);
    (* desc="io tap ratio, code 6", units="V/V", type="instance" *) parameter real io_k6 = 0.179855 from (0:1);
    (* desc="io tap ratio, code 7", units="V/V", type="instance" *) parameter real io_k7 = 0.177304 from (0:1);
    (* desc="io tap ratio drop, code 0", units="V/V", type="instance" *) parameter real io_dk0 = 0.004638 from [0:0.1);
    (* desc="io tap ratio drop, code 1", units="V/V", type="instance" *) parameter real io_dk1 = 0.004656 from [0:0.1);
    (* desc="io tap ratio drop, code 2", units="V/V", type="instance" *) parameter real io_dk2 = 0.004672 from [0:0.1);
    (* desc="io tap ratio drop, code 3", units="V/V", type="instance" *) parameter real io_dk3 = 0.004689 from [0:0.1);
    (* desc="io tap ratio drop, code 4", units="V/V", type="instance" *) parameter real io_dk4 = 0.004705 from [0:0.1);
    (* desc="io tap ratio drop, code 5", units="V/V", type="instance" *) parameter real io_dk5 = 0.004721 from [0:0.1);
    (* desc="io tap ratio drop, code 6", units="V/V", type="instance" *) parameter real io_dk6 = 0.004736 from [0:0.1);
    (* desc="io tap ratio drop, code 7", units="V/V", type="instance" *) parameter real io_dk7 = 0.004751 from [0:0.1);

    // io divider: lag, lead and the string's resistance on vddio
    (* desc="io tap lag time constant", units="s", type="instance" *) parameter real io_tau_div = 542.463n from (0:10u];
    (* desc="io tap lead, fraction of vddio - io_u", units="V/V", type="instance" *) parameter real io_a_lead = 0.0193417 from (-1:10];
    (* desc="io string resistance", units="Ohm", type="instance" *) parameter real io_r_string = 2.98238M from (0:inf);

    // io preamp, fast mode
    (* desc="io comparator input offset", units="V", type="instance" *) parameter real io_v_os = 306.044u from [-0.1:0.1];
    (* desc="io output slew rate at full overdrive", units="V/s", type="instance" *) parameter real io_s_out = 96.8068M from (0:inf);
    (* desc="io overdrive at which the transconductance saturates", units="V", type="instance" *) parameter real io_v_sat = 104.256m from (0:1];
    (* desc="io output time constant", units="s", type="instance" *) parameter real io_tau_out = 345.791n from (0:1m];
    (* desc="io output high clip level", units="V", type="instance" *) parameter real io_y_hi = 0.983089 from (0:1.8];
    (* desc="io output low clip level", units="V", type="instance" *) parameter real io_y_lo = 0.106741 from [0:1.8];
    (* desc="io output level at which io stage2 trips", units="V", type="instance" *) parameter real io_y_trip = 0.650987 from (0:1.8];
    (* desc="delay of io stage2 and the io driver", units="s", type="instance" *) parameter real io_t_dec = 37.1648n from (0:1u];

    // io preamp, low-power mode
    (* desc="io comparator input offset, lp", units="V", type="instance" *) parameter real io_v_os_lp = 0.32m from [-0.1:0.1];
    (* desc="io output slew rate at full overdrive, lp", units="V/s", type="instance" *) parameter real io_s_out_lp = 3.5M from (0:inf);
    (* desc="io overdrive at which the transconductance saturates, lp", units="V", type="instance" *) parameter real io_v_sat_lp = 29.5m from (0:1];
    (* desc="io output time constant, lp", units="s", type="instance" *) parameter real io_tau_out_lp = 2u from (0:1m];
    (* desc="io output high clip level, lp", units="V", type="instance" *) parameter real io_y_hi_lp = 1.008 from (0:1.8];
    (* desc="io output low clip level, lp", units="V", type="instance" *) parameter real io_y_lo_lp = 0.05 from [0:1.8];
    (* desc="io output level at which io stage2 trips, lp", units="V", type="instance" *) parameter real io_y_trip_lp = 0.6 from (0:1.8];
    (* desc="delay of io stage2 and the io driver, lp", units="s", type="instance" *) parameter real io_t_dec_lp = 200n from (0:10u];

    // io hold, on while the core channel is released
    (* desc="io ready rising lag after the core releases", units="s", type="instance" *) parameter real io_t_rise = 928.372n from (0:100u];
    (* desc="io ready falling lag after the core asserts", units="s", type="instance" *) parameter real io_t_fall = 145.122n from (0:100u];
    (* desc="io ready rising lag, lp", units="s", type="instance" *) parameter real io_t_rise_lp = 5u from (0:100u];
    (* desc="io ready falling lag, lp", units="s", type="instance" *) parameter real io_t_fall_lp = 3u from (0:100u];

    // io output
    (* desc="io output resistance", units="Ohm", type="instance" *) parameter real io_r_out = 390.867 from (0:inf);

    localparam real v_logic = 20m;
    localparam real v_floor = 1m;
    localparam real y_w = 2m;
    localparam real v_ok_w = 2m;
    localparam real c_n = 1p;
    localparam real t_clip = 0.1n;
    localparam real w_clip = 1m;

`include "kaidet_channel.vams"

    real v_supply, v_divisor, mode;
    real k_code, dk_code, s, k_eff, v_tap, v_od;
    real decided, x, ready, on_supply, v_ok, on_ref, on, s_target;
    real v_io, io_k_code, io_dk_code, io_s, io_k_eff, io_v_tap, io_v_od;
    real io_decided, io_x, io_ready, io_on, rst_n_high, io_s_target;

    analog begin
        v_supply = V(vdd, vss);
        v_io = V(vddio, vss);
        mode = logic_level(V(lp, vss), v_supply, v_logic);

        // core divider
        // The divisor is a smooth max of vdd and zero, so s stays finite from vdd = 0 V.
        k_code = by_code(logic_level(V(trim0, vss), v_supply, v_logic), logic_level(V(trim1, vss), v_supply, v_logic),
            logic_level(V(trim2, vss), v_supply, v_logic), k0, k1, k2, k3, k4, k5, k6, k7);
        dk_code = by_code(logic_level(V(trim0, vss), v_supply, v_logic), logic_level(V(trim1, vss), v_supply, v_logic),
            logic_level(V(trim2, vss), v_supply, v_logic), dk0, dk1, dk2, dk3, dk4, dk5, dk6, dk7);
        `KAIDET_TAP_LAG(u, v_supply, tau_div)
        v_divisor = 0.5 * (v_supply + sqrt(v_supply * v_supply + v_floor * v_floor));
        s = V(rst_n, vss) / v_divisor;
        k_eff = k_code - dk_code * (1 - s);
        v_tap = k_eff * (v_supply + a_lead * (v_supply - V(u, vss)));

        // core preamp
        v_od = V(vref, vss) - v_tap - by_mode(v_os, v_os_lp, mode);
        `KAIDET_PREAMP(y, v_od, by_mode(s_out, s_out_lp, mode), by_mode(v_sat, v_sat_lp, mode),
            by_mode(tau_out, tau_out_lp, mode), by_mode(y_trip, y_trip_lp, mode),
            by_mode(y_hi, y_hi_lp, mode), by_mode(y_lo, y_lo_lp, mode))

        // core power-on hold and reference check
        ready = 0.5 * (1 + tanh((V(r, vss) - 0.5) / y_w));
        on_supply = 0.5 * (1 + tanh((v_supply - by_mode(v_ready, v_ready_lp, mode)) / v_w));
        v_ok = v_supply * (k_ok_hold + ready * (k_ok - k_ok_hold)) + by_mode(v_os_ok, v_os_ok_lp, mode);
        on_ref = 0.5 * (1 + tanh((V(vref, vss) - v_ok) / v_ok_w));
        on = on_supply * on_ref;
        `KAIDET_HOLD(r, on, by_mode(t_rise, t_rise_lp, mode), by_mode(t_fall, t_fall_lp, mode))

        // core stage2 and driver
        decided = 0.5 * (1 + tanh((V(y, vss) - by_mode(y_trip, y_trip_lp, mode)) / y_w));
        `KAIDET_DECISION(z, decided, by_mode(t_dec, t_dec_lp, mode))
        x = 0.5 * (1 + tanh((V(z, vss) - 0.5) / y_w));
        s_target = x * ready;
        `KAIDET_OUTPUT(rst_n, s_target, r_out)

        // io divider
        // io_hyst comes from the io stage2, ahead of the rst_n gate, so the io tap
        // follows the io channel's own decision rather than io_rst_n.
        io_k_code = by_code(logic_level(V(io_trim0, vss), v_supply, v_logic), logic_level(V(io_trim1, vss), v_supply, v_logic),
            logic_level(V(io_trim2, vss), v_supply, v_logic), io_k0, io_k1, io_k2, io_k3, io_k4, io_k5, io_k6, io_k7);
        io_dk_code = by_code(logic_level(V(io_trim0, vss), v_supply, v_logic), logic_level(V(io_trim1, vss), v_supply, v_logic),
            logic_level(V(io_trim2, vss), v_supply, v_logic), io_dk0, io_dk1, io_dk2, io_dk3, io_dk4, io_dk5, io_dk6, io_dk7);
        `KAIDET_TAP_LAG(io_u, v_io, io_tau_div)
        io_ready = 0.5 * (1 + tanh((V(io_r, vss) - 0.5) / y_w));
        io_x = 0.5 * (1 + tanh((V(io_z, vss) - 0.5) / y_w));
        io_s = io_x * io_ready;
        io_k_eff = io_k_code - io_dk_code * (1 - io_s);
        io_v_tap = io_k_eff * (v_io + io_a_lead * (v_io - V(io_u, vss)));

        // io preamp
        io_v_od = V(vref, vss) - io_v_tap - by_mode(io_v_os, io_v_os_lp, mode);
        `KAIDET_PREAMP(io_y, io_v_od, by_mode(io_s_out, io_s_out_lp, mode), by_mode(io_v_sat, io_v_sat_lp, mode),
            by_mode(io_tau_out, io_tau_out_lp, mode), by_mode(io_y_trip, io_y_trip_lp, mode),
            by_mode(io_y_hi, io_y_hi_lp, mode), by_mode(io_y_lo, io_y_lo_lp, mode))

        // io hold
        // The io check reads the core's hyst, so io_ready follows the core channel's
        // release, not vddio. It has no supply level of its own, since the core
        // channel is asserted below v_ready.
        io_on = s_target;
        `KAIDET_HOLD(io_r, io_on, by_mode(io_t_rise, io_t_rise_lp, mode), by_mode(io_t_fall, io_t_fall_lp, mode))

        // io stage2 and driver, gated by rst_n
        io_decided = 0.5 * (1 + tanh((V(io_y, vss) - by_mode(io_y_trip, io_y_trip_lp, mode)) / y_w));
        `KAIDET_DECISION(io_z, io_decided, by_mode(io_t_dec, io_t_dec_lp, mode))
        rst_n_high = logic_level(V(rst_n, vss), v_supply, v_logic);
        io_s_target = io_s * rst_n_high;
        `KAIDET_OUTPUT(io_rst_n, io_s_target, io_r_out)

        // supply currents: the variant's bias once vdd has passed v_ready, and the io string
        I(vdd, vss) <+ by_mode(i_q, i_q_lp, mode) * on_supply;
        I(vddio, vss) <+ v_io / io_r_string;
    end
endmodule
