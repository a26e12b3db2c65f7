// ---------------------------------------------------------------------------
// beilna.va  Behavioural model of the beilna LNA macro
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module beilna(inp, outp, vdd, vss, ls_rtn, ibias, gain, en);
    inout inp, outp, vdd, vss, ls_rtn, ibias, gain, en;
    electrical inp, outp, vdd, vss, ls_rtn, ibias, gain, en;
    electrical gate, tank, source, out_cap;
    electrical input_current, tank_current;
    electrical chip, bulk, filter, drive_envelope, swing_envelope;
    electrical y1, z1, y2, z2, y3, z3, y4, z4;

    // =======================================================================
    // Parameters
    // =======================================================================

    // high gain
    parameter real r_in_hg    = 50     from (0:inf);
    parameter real l_in_hg    = 1e-9   from [0:inf);
    parameter real c_in_hg    = 1e-12  from (0:inf);
    parameter real gm_hg      = 0      from [0:inf);
    parameter real gm_dump_hg = 0      from [0:inf);
    parameter real r_t_hg     = 300    from (0:inf);
    parameter real l_t_hg     = 5e-9   from (0:inf);
    parameter real c_t_hg     = 1e-12  from (0:inf);
    parameter real v_lim_hg   = 1      from (0:inf);
    parameter real r_out_hg   = 50     from (0:inf);
    parameter real c_out_hg   = 10e-12 from (0:inf);
    parameter real tau_f_hg   = 0      from [0:inf);
    parameter real idd_hg     = 0      from [0:inf);
    parameter real k_drive_hg = 0;
    parameter real k_swing_hg = 0;
    parameter real d_hg       = 0;
    parameter real b0_1_hg = 0, b1_1_hg = 0, b0_2_hg = 0, b1_2_hg = 0;
    parameter real b0_3_hg = 0, b1_3_hg = 0, b0_4_hg = 0, b1_4_hg = 0;

    // low gain
    parameter real r_in_lg    = 50     from (0:inf);
    parameter real l_in_lg    = 1e-9   from [0:inf);
    parameter real c_in_lg    = 1e-12  from (0:inf);
    parameter real gm_lg      = 0      from [0:inf);
    parameter real gm_dump_lg = 0      from [0:inf);
    parameter real r_t_lg     = 300    from (0:inf);
    parameter real l_t_lg     = 5e-9   from (0:inf);
    parameter real c_t_lg     = 1e-12  from (0:inf);
    parameter real v_lim_lg   = 1      from (0:inf);
    parameter real r_out_lg   = 50     from (0:inf);
    parameter real c_out_lg   = 10e-12 from (0:inf);
    parameter real tau_f_lg   = 0      from [0:inf);
    parameter real idd_lg     = 0      from [0:inf);
    parameter real k_drive_lg = 0;
    parameter real k_swing_lg = 0;
    parameter real d_lg       = 0;
    parameter real b0_1_lg = 0, b1_1_lg = 0, b0_2_lg = 0, b1_2_lg = 0;
    parameter real b0_3_lg = 0, b1_3_lg = 0, b0_4_lg = 0, b1_4_lg = 0;

    // supply path poles, shared by the modes, in units of 2 pi 1 GHz
    parameter real a0_1 = 1, a1_1 = 1, a0_2 = 1, a1_2 = 1;
    parameter real a0_3 = 1, a1_3 = 1, a0_4 = 1, a1_4 = 1;

    // VDD pin
    parameter real r_s        = 3      from (0:inf);
    parameter real c_hf       = 16e-12 from (0:inf);
    parameter real r_d        = 8      from (0:inf);
    parameter real c_bulk     = 33e-12 from (0:inf);
    parameter real r_f        = 4      from (0:inf);
    parameter real c_f        = 40e-12 from (0:inf);
    parameter real g_dd       = 0      from [0:inf);
    parameter real v_chip0    = 1.2    from (0:inf);

    // pins, drive envelope and off state
    parameter real vdd0       = 1.2    from (0:inf);
    parameter real r_bias     = 5e3    from (0:inf);
    parameter real r_switch   = 250    from (0:inf);
    parameter real i_off      = 50e-9  from [0:inf);
    parameter real v_blend    = 0.02   from (0:inf);
    parameter real tau_drive  = 3e-9   from (0:inf);

    // Inductor currents are node voltages over r_scale, and every reactive
    // term is ddt() of a charge or flux in node voltages, since the blended
    // values depend on V(gain). OpenVAF adds implicit equations for ddt(I())
    // and for a value times ddt(), and those stalled the transient once VSS
    // floats on the package's wires.
    real r_scale;

    real w, e, u, path;
    real r_in, l_in, c_in, gm, gm_dump, r_t, l_t, c_t, v_lim, r_out, c_out, tau_f;
    real idd, k_drive, k_swing, d, b0_1, b1_1, b0_2, b1_2, b0_3, b1_3, b0_4, b1_4, swing;

    analog begin
        r_scale = 1e3;

        // mode and enable weights, 1 in high gain and when on
        w = 0.5 * (1 + tanh((V(gain, vss) - vdd0 / 2) / v_blend));
        e = 0.5 * (1 + tanh((V(en, vss) - vdd0 / 2) / v_blend));

        // Elastance (1/C) is blended rather than C, so that a series
        // capacitor moves smoothly between the modes.
        r_in    = w * r_in_hg    + (1 - w) * r_in_lg;
        l_in    = w * l_in_hg    + (1 - w) * l_in_lg;
        c_in    = 1 / (w / c_in_hg + (1 - w) / c_in_lg);
        gm      = w * gm_hg      + (1 - w) * gm_lg;
        gm_dump = w * gm_dump_hg + (1 - w) * gm_dump_lg;
        r_t     = w * r_t_hg     + (1 - w) * r_t_lg;
        l_t     = w * l_t_hg     + (1 - w) * l_t_lg;
        c_t     = w * c_t_hg     + (1 - w) * c_t_lg;
        v_lim   = w * v_lim_hg   + (1 - w) * v_lim_lg;
        r_out   = w * r_out_hg   + (1 - w) * r_out_lg;
        c_out   = 1 / (w / c_out_hg + (1 - w) / c_out_lg);
        tau_f   = w * tau_f_hg   + (1 - w) * tau_f_lg;
        idd     = w * idd_hg     + (1 - w) * idd_lg;
        k_drive = w * k_drive_hg + (1 - w) * k_drive_lg;
        k_swing = w * k_swing_hg + (1 - w) * k_swing_lg;
        d       = w * d_hg       + (1 - w) * d_lg;
        b0_1    = w * b0_1_hg    + (1 - w) * b0_1_lg;
        b1_1    = w * b1_1_hg    + (1 - w) * b1_1_lg;
        b0_2    = w * b0_2_hg    + (1 - w) * b0_2_lg;
        b1_2    = w * b1_2_hg    + (1 - w) * b1_2_lg;
        b0_3    = w * b0_3_hg    + (1 - w) * b0_3_lg;
        b1_3    = w * b1_3_hg    + (1 - w) * b1_3_lg;
        b0_4    = w * b0_4_hg    + (1 - w) * b0_4_lg;
        b1_4    = w * b1_4_hg    + (1 - w) * b1_4_lg;

        // =====================================================================
        // Signal path
        // =====================================================================

        // input, series R L C returning through LS_RTN, v_gs across the C
        I(inp, gate) <+ V(input_current, vss) / r_scale;
        I(input_current, vss) <+ (ddt(l_in * V(input_current, vss)) + r_in * V(input_current, vss)) / r_scale
                                 - V(inp, gate);
        I(gate, ls_rtn) <+ ddt(c_in * V(gate, ls_rtn));

        // transconductance into the drain tank, its current returning
        // through LS_RTN as M1's does
        I(tank, ls_rtn) <+ e * gm * V(gate, ls_rtn);

        // the steered share, drawn from the dump's decap on VSS
        I(vss, ls_rtn) <+ e * gm_dump * V(gate, ls_rtn);

        // drain tank, parallel R L C
        I(tank, vss) <+ V(tank, vss) / r_t + ddt(c_t * V(tank, vss)) + V(tank_current, vss) / r_scale;
        I(tank_current, vss) <+ ddt(l_t * V(tank_current, vss)) / r_scale - V(tank, vss);

        // the follower's swing, limited where the transistors compress
        swing = v_lim * tanh(V(tank, vss) / v_lim);

        // =====================================================================
        // Supply
        // =====================================================================

        // series feed, damped decap and RF filter section
        I(vdd, chip) <+ V(vdd, chip) / r_s;
        I(chip, vss) <+ c_hf * ddt(V(chip, vss));
        I(chip, bulk) <+ V(chip, bulk) / r_d;
        I(bulk, vss) <+ c_bulk * ddt(V(bulk, vss));
        I(chip, filter) <+ V(chip, filter) / r_f;
        I(filter, vss) <+ c_f * ddt(V(filter, vss));

        // mean squares of the tank's drive and of the follower's limited swing
        I(drive_envelope, vss) <+ V(drive_envelope, vss) + tau_drive * ddt(V(drive_envelope, vss))
                                  - V(tank, vss) * V(tank, vss);
        I(swing_envelope, vss) <+ V(swing_envelope, vss) + tau_drive * ddt(V(swing_envelope, vss))
                                  - swing * swing;

        // supply current, at rest and under drive
        I(chip, vss) <+ e * (idd + k_drive * V(drive_envelope, vss) + k_swing * V(swing_envelope, vss)
                             + g_dd * (V(chip, vss) - v_chip0));
        I(chip, vss) <+ (1 - e) * i_off;

        // supply path to the follower, four sections in normalised time
        u = V(chip, vss) - v_chip0;
        I(y1, vss) <+ ddt(V(y1, vss)) / (2 * `M_PI * 1e9) - V(z1, vss);
        I(z1, vss) <+ ddt(V(z1, vss)) / (2 * `M_PI * 1e9) + a0_1 * V(y1, vss) + a1_1 * V(z1, vss) - u;
        I(y2, vss) <+ ddt(V(y2, vss)) / (2 * `M_PI * 1e9) - V(z2, vss);
        I(z2, vss) <+ ddt(V(z2, vss)) / (2 * `M_PI * 1e9) + a0_2 * V(y2, vss) + a1_2 * V(z2, vss) - u;
        I(y3, vss) <+ ddt(V(y3, vss)) / (2 * `M_PI * 1e9) - V(z3, vss);
        I(z3, vss) <+ ddt(V(z3, vss)) / (2 * `M_PI * 1e9) + a0_3 * V(y3, vss) + a1_3 * V(z3, vss) - u;
        I(y4, vss) <+ ddt(V(y4, vss)) / (2 * `M_PI * 1e9) - V(z4, vss);
        I(z4, vss) <+ ddt(V(z4, vss)) / (2 * `M_PI * 1e9) + a0_4 * V(y4, vss) + a1_4 * V(z4, vss) - u;
        path = d * u + b0_1 * V(y1, vss) + b1_1 * V(z1, vss) + b0_2 * V(y2, vss) + b1_2 * V(z2, vss)
             + b0_3 * V(y3, vss) + b1_3 * V(z3, vss) + b0_4 * V(y4, vss) + b1_4 * V(z4, vss);

        // =====================================================================
        // Output
        // =====================================================================

        // follower, with the supply path in series
        V(source, vss) <+ e * (swing + path);

        // follower resistance and Cout
        I(source, out_cap) <+ V(source, out_cap) / r_out;
        I(out_cap, outp) <+ ddt(c_out * V(out_cap, outp));

        // The output current pulls the tank through the follower's Cgs, which
        // raises the output impedance by j w tau_f times the tank's.
        I(tank, vss) <+ ddt(tau_f * V(source, out_cap) / r_out);

        // =====================================================================
        // Bias pin
        // =====================================================================

        // the reference current into r_bias, or to VSS through the off switch
        I(ibias, vss) <+ V(ibias, vss) * (e / r_bias + (1 - e) / r_switch);
    end

endmodule
