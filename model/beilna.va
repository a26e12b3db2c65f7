// ---------------------------------------------------------------------------
// beilna.va  Behavioural two-port model of the beilna LNA
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module beilna(inp, outp, vdd, vss, gain, ibias);
    inout inp, outp, vdd, vss, gain, ibias;
    electrical inp, outp, vdd, vss, gain, ibias;
    electrical in_cap, source, out_cap;

    // =======================================================================
    // Parameters
    // =======================================================================

    // high gain
    parameter real r_in_hg   = 50   from (0:inf);
    parameter real l_in_hg   = 0    from [0:inf);
    parameter real c_in_hg   = 1    from (0:inf);
    parameter real a_hg      = 1;
    parameter real v_lim_hg  = 1    from (0:inf);
    parameter real r_out_hg  = 50   from (0:inf);
    parameter real l_out_hg  = 0    from [0:inf);
    parameter real c_out_hg  = 1    from (0:inf);
    parameter real k_s_hg    = 0;

    // low gain
    parameter real r_in_lg   = 50   from (0:inf);
    parameter real l_in_lg   = 0    from [0:inf);
    parameter real c_in_lg   = 1    from (0:inf);
    parameter real a_lg      = 1;
    parameter real v_lim_lg  = 1    from (0:inf);
    parameter real r_out_lg  = 50   from (0:inf);
    parameter real l_out_lg  = 0    from [0:inf);
    parameter real c_out_lg  = 1    from (0:inf);
    parameter real k_s_lg    = 0;

    // supply, bias and gain pin
    parameter real vdd0      = 1.2  from (0:inf);
    parameter real idd       = 0    from [0:inf);
    parameter real r_bias    = 5e3  from (0:inf);
    parameter real v_blend   = 0.02 from (0:inf);

    real w, r_in, l_in, c_in, a, v_lim, r_out, l_out, c_out, k_s;

    analog begin

        // mode weight, 1 in high gain
        w = 0.5 * (1 + tanh((V(gain, vss) - vdd0 / 2) / v_blend));

        // Elastance (1/C) is blended rather than C, so the reactance moves
        // linearly between the modes when one of them holds a 1 F short.
        r_in  = w * r_in_hg  + (1 - w) * r_in_lg;
        l_in  = w * l_in_hg  + (1 - w) * l_in_lg;
        c_in  = 1 / (w / c_in_hg + (1 - w) / c_in_lg);
        a     = w * a_hg     + (1 - w) * a_lg;
        v_lim = w * v_lim_hg + (1 - w) * v_lim_lg;
        r_out = w * r_out_hg + (1 - w) * r_out_lg;
        l_out = w * l_out_hg + (1 - w) * l_out_lg;
        c_out = 1 / (w / c_out_hg + (1 - w) / c_out_lg);
        k_s   = w * k_s_hg   + (1 - w) * k_s_lg;

        // input, series R L C to vss
        V(inp, in_cap) <+ r_in * I(inp, in_cap) + l_in * ddt(I(inp, in_cap));
        I(in_cap, vss) <+ c_in * ddt(V(in_cap, vss));

        // gain with soft limiting, and the supply's feed-through
        V(source, vss) <+ a * v_lim * tanh(V(inp, vss) / v_lim) + k_s * (V(vdd, vss) - vdd0);

        // output, series R L C from the source
        V(source, out_cap) <+ r_out * I(source, out_cap) + l_out * ddt(I(source, out_cap));
        I(out_cap, outp) <+ c_out * ddt(V(out_cap, outp));

        // supply current and bias pin
        I(vdd, vss) <+ idd;
        I(ibias, vss) <+ V(ibias, vss) / r_bias;
    end

endmodule
