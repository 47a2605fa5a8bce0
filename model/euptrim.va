//==================================================================================================
// euptrim.va  DAC, buffer and trim as their equations
//==================================================================================================
// Continuous-time only (no cross, timer or transition): every figure is an operating point.
//   V(LAD)  = v_lad0 + VREF sum_k d_k G_k
//   I_trim  = I_u (sum_k b_k W_k 2^k - 31.5 + h W_h / 2 + (1 - cal) W_q / 4)
//   Vos(v)  = (gm_P(v) Vos_P + gm_N(v) Vos_N + dI_fold - 2 I_trim) / (gm_P(v) + gm_N(v))
//   V(OUT)  = A0 / (1 + A0) (V(LAD) + Vos(V(LAD))) + k_dd (VDD - VDD0) - R_out I_load / (1 + A0)
// In CAL both inputs sit at VMID and OUT swings open-loop about VMID by A0 Vos(VMID).
`include "disciplines.vams"

module euptrim(vdd, vss, vref, d0, d1, d2, d3, d4, d5, d6, d7,
               t0, t1, t2, t3, t4, t5, t6, cal, out);
    inout vdd, vss, vref, d0, d1, d2, d3, d4, d5, d6, d7, t0, t1, t2, t3, t4, t5, t6, cal, out;
    electrical vdd, vss, vref, d0, d1, d2, d3, d4, d5, d6, d7, t0, t1, t2, t3, t4, t5, t6, cal, out;

    //---- ladder
    parameter real g0      = 1.0/256;               // single-bit weights G_k
    parameter real g1      = 2.0/256;
    parameter real g2      = 4.0/256;
    parameter real g3      = 8.0/256;
    parameter real g4      = 16.0/256;
    parameter real g5      = 32.0/256;
    parameter real g6      = 64.0/256;
    parameter real g7      = 128.0/256;
    parameter real v_lad0  = 0.0;                   // V(LAD) at code 0, V
    parameter real y_ref   = 0.0 from [0:inf);      // VREF load at mid-code, S
    parameter real k_mid   = 0.5;                   // VMID / VREF

    //---- buffer
    parameter real a0      = 1.0e5 from (0:inf);    // open-loop gain
    parameter real vos_p   = 0.0;                   // P pair's own offset, V
    parameter real vos_n   = 0.0;                   // N pair's own offset, V
    parameter real di_fold = 0.0;                   // summing circuit's current error, A
    parameter real gm_p    = 100e-6 from (0:inf);   // P pair, one side, S
    parameter real gm_n    = 100e-6 from (0:inf);   // N pair, one side, S
    parameter real v_sw    = 1.8;                   // centre of the hand-over, V
    parameter real v_ho    = 0.1 from (0:inf);      // its width (logistic scale), V
    parameter real r_out   = 1.0e5 from (0:inf);    // open-loop output resistance, Ohm
    parameter real k_dd    = 0.0;                   // supply path, V/V
    parameter real vdd0    = 3.3;                   // supply of the fit, V
    parameter real v_low   = 0.0;                   // lowest OUT into its load, V
    parameter real v_head  = 0.3 from [0:inf);      // headroom of OUT below VDD, V
    parameter real v_swing = 1.0 from (0:inf);      // open-loop excursion about VMID in CAL, V

    //---- trim
    parameter real i_u     = 24e-9;                 // unit current I_u, A
    parameter real w0      = 1.0;                   // measured bit weights W_k
    parameter real w1      = 1.0;
    parameter real w2      = 1.0;
    parameter real w3      = 1.0;
    parameter real w4      = 1.0;
    parameter real w5      = 1.0;
    parameter real w_h     = 1.0;                   // half step, in I_u / 2
    parameter real w_q     = 1.0;                   // quarter step, RUN only, in I_u / 4

    parameter real v_logic = 0.6;                   // threshold of D, T and CAL, V

    real vlad, vmid, vin, i_trim, s_p, gp, gn, vos, vt;

    analog function real bit;
        input x, th;
        real x, th;
        bit = (x > th) ? 1.0 : 0.0;
    endfunction

    //---- P pair's share of the input stage's gm about v_sw
    analog function real share;
        input v, vs, vh;
        real v, vs, vh, z;
        begin
            z = (v - vs) / vh;
            if (z > 40.0)
                share = 0.0;
            else if (z < -40.0)
                share = 1.0;
            else
                share = 1.0 / (1.0 + exp(z));
        end
    endfunction

    analog begin
        //---- ladder and divider
        vlad = v_lad0 + V(vref, vss) * (g0 * bit(V(d0, vss), v_logic) + g1 * bit(V(d1, vss), v_logic)
                                      + g2 * bit(V(d2, vss), v_logic) + g3 * bit(V(d3, vss), v_logic)
                                      + g4 * bit(V(d4, vss), v_logic) + g5 * bit(V(d5, vss), v_logic)
                                      + g6 * bit(V(d6, vss), v_logic) + g7 * bit(V(d7, vss), v_logic));
        vmid = k_mid * V(vref, vss);
        I(vref, vss) <+ y_ref * V(vref, vss);

        //---- trim current into the folding nodes
        i_trim = i_u * (      w0 * bit(V(t0, vss), v_logic) +  2.0 * w1 * bit(V(t1, vss), v_logic)
                        + 4.0 * w2 * bit(V(t2, vss), v_logic) +  8.0 * w3 * bit(V(t3, vss), v_logic)
                        + 16.0 * w4 * bit(V(t4, vss), v_logic) + 32.0 * w5 * bit(V(t5, vss), v_logic)
                        - 31.5 + 0.5 * w_h * bit(V(t6, vss), v_logic)
                        + 0.25 * w_q * (1.0 - bit(V(cal, vss), v_logic)));

        //---- offset through the hand-over
        vin = (V(cal, vss) > v_logic) ? vmid : vlad;
        s_p = share(vin, v_sw, v_ho);
        gp  = gm_p * s_p;
        gn  = gm_n * (1.0 - s_p);
        vos = (gp * vos_p + gn * vos_n + di_fold - 2.0 * i_trim) / (gp + gn);

        //---- output: open loop about VMID in CAL, follower in RUN
        if (V(cal, vss) > v_logic)
            vt = vmid + v_swing * tanh(a0 * vos / v_swing);
        else begin
            vt = a0 / (1.0 + a0) * (vin + vos) + k_dd * (V(vdd, vss) - vdd0);
            if (vt < v_low)
                vt = v_low;
            if (vt > V(vdd, vss) - v_head)
                vt = V(vdd, vss) - v_head;
        end

        //---- output resistance: the load current drops R_out / (1 + A0)
        I(out, vss) <+ (V(out, vss) - vt) * (1.0 + a0) / r_out;
    end
endmodule
