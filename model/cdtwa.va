// ==============================================================================
// cdtwa.va  --  behavioural model of the traveling-wave amplifier
// ==============================================================================
//
// The topology of hw/cdtwa.spice with each HBT cascode replaced by a
// behavioural cell: up to eight base and collector line sections, spirals as
// hw/spiral.spice, the cells' dividers and bias return, the terminations and
// the collector feed. Continuous-time only; per-tap values carry a suffix _k.
// Defaults are the drawn values at typical.
//
// Cell k:
//   divider     b_k -- cdiv_k || r1_k -- x_k -- r3_k -- bias,  cpad_k at x_k
//   input       x_k -- rb_k -- xi_k,  cin_k and gin_k at xi_k
//   lead-lag    tp_k * dV(l_k)/dt + V(l_k) = tz_k * dV(xi_k)/dt + V(xi_k)
//   phase lag   tau_k * dV(d_k)/dt + V(d_k) = V(l_k)
//   output      I(c_k -> gnd) = gm_k * vx_k * tanh(V(d_k) / vx_k),  go_k, co_k at c_k

`include "constants.vams"
`include "disciplines.vams"

// spiral: series l with r = 2 pi fq l / q, cp to gnd at each end
`define SPIRAL(a, b, l, q, fq, cp) \
    V(a, b) <+ `M_TWO_PI * (fq) * (l) / (q) * I(a, b) + (l) * ddt(I(a, b)); \
    I(a, gnd) <+ (cp) * ddt(V(a, gnd)); \
    I(b, gnd) <+ (cp) * ddt(V(b, gnd));

module cdtwa_model(in, out, vcc, gnd, term, back, vcol);

inout in, out, vcc, gnd, term, back, vcol;
electrical in, out, vcc, gnd, term, back, vcol;

// line taps and cell nodes, one a section
electrical [1:8] b, c, x, xi, l, d;
// terminations, collector feed, bias return
electrical far, ret_b, damp_b, c0, ret_c, damp_c, feed, choke, bias, damp_r;
branch (vcol, feed) feed_coil, feed_shunt;
branch (choke, c0) iso_coil, iso_shunt;

// ------------------------------------------------------------------------------
// Sections
// ------------------------------------------------------------------------------
parameter integer n = 4 from [1:8];

// ------------------------------------------------------------------------------
// Base line and its far termination
// ------------------------------------------------------------------------------
parameter real lb = 125p from (0:inf);      // H, full section
parameter real qb = 15 from (0:inf);
parameter real fqb = 20G from (0:inf);      // Hz
parameter real cpb = 3f from [0:inf);       // F, each end of a full section
parameter real rt = 45 from (0:inf);
parameter real rt_damp = 5 from (0:inf);
parameter real ct_damp = 40p from (0:inf);
parameter real rt_pin = 5 from (0:inf);

// ------------------------------------------------------------------------------
// Collector line, back termination and feed
// ------------------------------------------------------------------------------
parameter real lc = 125p from (0:inf);
parameter real qc = 15 from (0:inf);
parameter real fqc = 20G from (0:inf);
parameter real cpc = 3f from [0:inf);
parameter real r_back = 45 from (0:inf);
parameter real r_back_damp = 5 from (0:inf);
parameter real c_back_damp = 40p from (0:inf);
parameter real r_back_pin = 5 from (0:inf);
parameter real l_feed = 40n from (0:inf);
parameter real q_feed = 15 from (0:inf);
parameter real fq_feed = 0.5G from (0:inf);
parameter real cp_feed = 40f from [0:inf);
parameter real r_feed = 500 from (0:inf);
parameter real r_dc = 3 from (0:inf);
parameter real l_iso = 4n from (0:inf);
parameter real q_iso = 15 from (0:inf);
parameter real fq_iso = 5G from (0:inf);
parameter real cp_iso = 4f from [0:inf);
parameter real r_iso = 400 from (0:inf);

// ------------------------------------------------------------------------------
// Bias return, shared by the cells
// ------------------------------------------------------------------------------
parameter real r_ret = 300 from (0:inf);
parameter real r_ret_damp = 5 from (0:inf);
parameter real c_ret = 40p from (0:inf);

// ------------------------------------------------------------------------------
// Cells, per tap (OpenVAF takes no parameter arrays)
// ------------------------------------------------------------------------------
// base and collector tap capacitance, F
parameter real cbt_1 = 5f from [0:inf), cbt_2 = 5f from [0:inf), cbt_3 = 5f from [0:inf),
               cbt_4 = 5f from [0:inf), cbt_5 = 5f from [0:inf), cbt_6 = 5f from [0:inf),
               cbt_7 = 5f from [0:inf), cbt_8 = 5f from [0:inf);
parameter real cct_1 = 33.4f from [0:inf), cct_2 = 33.4f from [0:inf), cct_3 = 33.4f from [0:inf),
               cct_4 = 33.4f from [0:inf), cct_5 = 33.4f from [0:inf), cct_6 = 33.4f from [0:inf),
               cct_7 = 33.4f from [0:inf), cct_8 = 33.4f from [0:inf);
// divider, F and ohm
parameter real cdiv_1 = 300f from [0:inf), cdiv_2 = 300f from [0:inf), cdiv_3 = 300f from [0:inf),
               cdiv_4 = 300f from [0:inf), cdiv_5 = 300f from [0:inf), cdiv_6 = 300f from [0:inf),
               cdiv_7 = 300f from [0:inf), cdiv_8 = 300f from [0:inf);
parameter real r1_1 = 149 from (0:inf), r1_2 = 149 from (0:inf), r1_3 = 149 from (0:inf),
               r1_4 = 149 from (0:inf), r1_5 = 149 from (0:inf), r1_6 = 149 from (0:inf),
               r1_7 = 149 from (0:inf), r1_8 = 149 from (0:inf);
parameter real r3_1 = 499 from (0:inf), r3_2 = 499 from (0:inf), r3_3 = 499 from (0:inf),
               r3_4 = 499 from (0:inf), r3_5 = 499 from (0:inf), r3_6 = 499 from (0:inf),
               r3_7 = 499 from (0:inf), r3_8 = 499 from (0:inf);
parameter real cpad_1 = 15f from [0:inf), cpad_2 = 15f from [0:inf), cpad_3 = 15f from [0:inf),
               cpad_4 = 15f from [0:inf), cpad_5 = 15f from [0:inf), cpad_6 = 15f from [0:inf),
               cpad_7 = 15f from [0:inf), cpad_8 = 15f from [0:inf);
// transistor input: ohm, F, S
parameter real rb_1 = 20 from [0:inf), rb_2 = 20 from [0:inf), rb_3 = 20 from [0:inf),
               rb_4 = 20 from [0:inf), rb_5 = 20 from [0:inf), rb_6 = 20 from [0:inf),
               rb_7 = 20 from [0:inf), rb_8 = 20 from [0:inf);
parameter real cin_1 = 60f from [0:inf), cin_2 = 60f from [0:inf), cin_3 = 60f from [0:inf),
               cin_4 = 60f from [0:inf), cin_5 = 60f from [0:inf), cin_6 = 60f from [0:inf),
               cin_7 = 60f from [0:inf), cin_8 = 60f from [0:inf);
parameter real gin_1 = 1m from [0:inf), gin_2 = 1m from [0:inf), gin_3 = 1m from [0:inf),
               gin_4 = 1m from [0:inf), gin_5 = 1m from [0:inf), gin_6 = 1m from [0:inf),
               gin_7 = 1m from [0:inf), gin_8 = 1m from [0:inf);
// excess phase, s
parameter real tz_1 = 0 from [0:inf), tz_2 = 0 from [0:inf), tz_3 = 0 from [0:inf),
               tz_4 = 0 from [0:inf), tz_5 = 0 from [0:inf), tz_6 = 0 from [0:inf),
               tz_7 = 0 from [0:inf), tz_8 = 0 from [0:inf);
parameter real tp_1 = 0 from [0:inf), tp_2 = 0 from [0:inf), tp_3 = 0 from [0:inf),
               tp_4 = 0 from [0:inf), tp_5 = 0 from [0:inf), tp_6 = 0 from [0:inf),
               tp_7 = 0 from [0:inf), tp_8 = 0 from [0:inf);
parameter real tau_1 = 1p from [0:inf), tau_2 = 1p from [0:inf), tau_3 = 1p from [0:inf),
               tau_4 = 1p from [0:inf), tau_5 = 1p from [0:inf), tau_6 = 1p from [0:inf),
               tau_7 = 1p from [0:inf), tau_8 = 1p from [0:inf);
// transconductance, S, and its limiting voltage, V
parameter real gm_1 = 50m from (0:inf), gm_2 = 50m from (0:inf), gm_3 = 50m from (0:inf),
               gm_4 = 50m from (0:inf), gm_5 = 50m from (0:inf), gm_6 = 50m from (0:inf),
               gm_7 = 50m from (0:inf), gm_8 = 50m from (0:inf);
parameter real vx_1 = 0.1 from (0:inf), vx_2 = 0.1 from (0:inf), vx_3 = 0.1 from (0:inf),
               vx_4 = 0.1 from (0:inf), vx_5 = 0.1 from (0:inf), vx_6 = 0.1 from (0:inf),
               vx_7 = 0.1 from (0:inf), vx_8 = 0.1 from (0:inf);
// output conductance and capacitance, S and F
parameter real go_1 = 20u from [0:inf), go_2 = 20u from [0:inf), go_3 = 20u from [0:inf),
               go_4 = 20u from [0:inf), go_5 = 20u from [0:inf), go_6 = 20u from [0:inf),
               go_7 = 20u from [0:inf), go_8 = 20u from [0:inf);
parameter real co_1 = 16f from [0:inf), co_2 = 16f from [0:inf), co_3 = 16f from [0:inf),
               co_4 = 16f from [0:inf), co_5 = 16f from [0:inf), co_6 = 16f from [0:inf),
               co_7 = 16f from [0:inf), co_8 = 16f from [0:inf);

// tap k's value of a per-tap parameter
analog function real tap;
    input k, v1, v2, v3, v4, v5, v6, v7, v8;
    integer k;
    real v1, v2, v3, v4, v5, v6, v7, v8;
    begin
        case (k)
            1: tap = v1;
            2: tap = v2;
            3: tap = v3;
            4: tap = v4;
            5: tap = v5;
            6: tap = v6;
            7: tap = v7;
            default: tap = v8;
        endcase
    end
endfunction

genvar k;

analog begin

    // --------------------------------------------------------------------------
    // Base line: in -- lb/2 -- b_1 -- lb -- ... -- b_n -- lb/2 -- far
    // --------------------------------------------------------------------------
    `SPIRAL(in, b[1], lb / 2, qb, fqb, cpb / 2)
    for (k = 1; k < 8; k = k + 1) begin
        if (k < n) begin
            `SPIRAL(b[k], b[k + 1], lb, qb, fqb, cpb)
        end
    end
    for (k = 1; k <= 8; k = k + 1) begin
        if (k == n) begin
            `SPIRAL(b[k], far, lb / 2, qb, fqb, cpb / 2)
        end
    end

    // far termination
    I(far, ret_b) <+ V(far, ret_b) / rt;
    I(ret_b, damp_b) <+ V(ret_b, damp_b) / rt_damp;
    I(damp_b, gnd) <+ ct_damp * ddt(V(damp_b, gnd));
    I(ret_b, term) <+ V(ret_b, term) / rt_pin;

    // --------------------------------------------------------------------------
    // Collector line: c0 -- lc/2 -- c_1 -- lc -- ... -- c_n -- lc/2 -- out
    // --------------------------------------------------------------------------
    `SPIRAL(c0, c[1], lc / 2, qc, fqc, cpc / 2)
    for (k = 1; k < 8; k = k + 1) begin
        if (k < n) begin
            `SPIRAL(c[k], c[k + 1], lc, qc, fqc, cpc)
        end
    end
    for (k = 1; k <= 8; k = k + 1) begin
        if (k == n) begin
            `SPIRAL(c[k], out, lc / 2, qc, fqc, cpc / 2)
        end
    end

    // back termination
    I(c0, ret_c) <+ V(c0, ret_c) / r_back;
    I(ret_c, damp_c) <+ V(ret_c, damp_c) / r_back_damp;
    I(damp_c, gnd) <+ c_back_damp * ddt(V(damp_c, gnd));
    I(ret_c, back) <+ V(ret_c, back) / r_back_pin;

    // feed: vcol -- l_feed || r_feed -- r_dc -- l_iso || r_iso -- c0
    // (each spiral on a named branch beside its shunt's)
    V(feed_coil) <+ `M_TWO_PI * fq_feed * l_feed / q_feed * I(feed_coil) + l_feed * ddt(I(feed_coil));
    I(vcol, gnd) <+ cp_feed * ddt(V(vcol, gnd));
    I(feed, gnd) <+ cp_feed * ddt(V(feed, gnd));
    I(feed_shunt) <+ V(feed_shunt) / r_feed;
    I(feed, choke) <+ V(feed, choke) / r_dc;
    V(iso_coil) <+ `M_TWO_PI * fq_iso * l_iso / q_iso * I(iso_coil) + l_iso * ddt(I(iso_coil));
    I(choke, gnd) <+ cp_iso * ddt(V(choke, gnd));
    I(c0, gnd) <+ cp_iso * ddt(V(c0, gnd));
    I(iso_shunt) <+ V(iso_shunt) / r_iso;

    // --------------------------------------------------------------------------
    // Bias return: the mirror's follower output is an AC ground
    // --------------------------------------------------------------------------
    I(bias, gnd) <+ V(bias, gnd) / r_ret;
    I(bias, damp_r) <+ V(bias, damp_r) / r_ret_damp;
    I(damp_r, gnd) <+ c_ret * ddt(V(damp_r, gnd));

    // --------------------------------------------------------------------------
    // Cells
    // --------------------------------------------------------------------------
    for (k = 1; k <= 8; k = k + 1) begin : cell_k
        // tap k's values, local to its pass
        real cbt, cct, cdiv, r1, r3, cpad, rb, cin, gin, tz, tp, tau, gm, vx, go, co;

        if (k <= n) begin
            cbt  = tap(k, cbt_1, cbt_2, cbt_3, cbt_4, cbt_5, cbt_6, cbt_7, cbt_8);
            cct  = tap(k, cct_1, cct_2, cct_3, cct_4, cct_5, cct_6, cct_7, cct_8);
            cdiv = tap(k, cdiv_1, cdiv_2, cdiv_3, cdiv_4, cdiv_5, cdiv_6, cdiv_7, cdiv_8);
            r1   = tap(k, r1_1, r1_2, r1_3, r1_4, r1_5, r1_6, r1_7, r1_8);
            r3   = tap(k, r3_1, r3_2, r3_3, r3_4, r3_5, r3_6, r3_7, r3_8);
            cpad = tap(k, cpad_1, cpad_2, cpad_3, cpad_4, cpad_5, cpad_6, cpad_7, cpad_8);
            rb   = tap(k, rb_1, rb_2, rb_3, rb_4, rb_5, rb_6, rb_7, rb_8);
            cin  = tap(k, cin_1, cin_2, cin_3, cin_4, cin_5, cin_6, cin_7, cin_8);
            gin  = tap(k, gin_1, gin_2, gin_3, gin_4, gin_5, gin_6, gin_7, gin_8);
            tz   = tap(k, tz_1, tz_2, tz_3, tz_4, tz_5, tz_6, tz_7, tz_8);
            tp   = tap(k, tp_1, tp_2, tp_3, tp_4, tp_5, tp_6, tp_7, tp_8);
            tau  = tap(k, tau_1, tau_2, tau_3, tau_4, tau_5, tau_6, tau_7, tau_8);
            gm   = tap(k, gm_1, gm_2, gm_3, gm_4, gm_5, gm_6, gm_7, gm_8);
            vx   = tap(k, vx_1, vx_2, vx_3, vx_4, vx_5, vx_6, vx_7, vx_8);
            go   = tap(k, go_1, go_2, go_3, go_4, go_5, go_6, go_7, go_8);
            co   = tap(k, co_1, co_2, co_3, co_4, co_5, co_6, co_7, co_8);

            // tap capacitance
            I(b[k], gnd) <+ cbt * ddt(V(b[k], gnd));
            I(c[k], gnd) <+ cct * ddt(V(c[k], gnd));

            // divider
            I(b[k], x[k]) <+ cdiv * ddt(V(b[k], x[k]));
            I(b[k], x[k]) <+ V(b[k], x[k]) / r1;
            I(x[k], bias) <+ V(x[k], bias) / r3;
            I(x[k], gnd) <+ cpad * ddt(V(x[k], gnd));

            // transistor input
            // in resistance form, so that r_b = 0 is a short
            V(x[k], xi[k]) <+ rb * I(x[k], xi[k]);
            I(xi[k], gnd) <+ cin * ddt(V(xi[k], gnd));
            I(xi[k], gnd) <+ gin * V(xi[k], gnd);

            // emitter bypass (lead-lag) and excess phase, each on a unit conductance
            I(l[k], gnd) <+ V(l[k], gnd) + tp * ddt(V(l[k], gnd)) - V(xi[k], gnd) - tz * ddt(V(xi[k], gnd));
            I(d[k], gnd) <+ V(d[k], gnd) - V(l[k], gnd) + tau * ddt(V(d[k], gnd));

            // output
            I(c[k], gnd) <+ gm * vx * tanh(V(d[k], gnd) / vx);
            I(c[k], gnd) <+ go * V(c[k], gnd);
            I(c[k], gnd) <+ co * ddt(V(c[k], gnd));
        end else begin
            // sections above n do not exist: their nodes collapse onto gnd,
            // so none floats
            V(b[k], gnd) <+ 0;
            V(c[k], gnd) <+ 0;
            V(x[k], gnd) <+ 0;
            V(xi[k], gnd) <+ 0;
            V(l[k], gnd) <+ 0;
            V(d[k], gnd) <+ 0;
        end
    end

    // vcc carries nothing in the model: no contribution touches it. A bench's
    // supply holds the pin; left open it still solves.
end

endmodule
