// ------------------------------------------------------------------------
// rimreg.va    loop, offset and trim model of rimreg
// ------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module rimreg_model(vin, vss, vref, vout, vsense, vc0, vc1, n1, n2,
                    cal, sign, m4, m3, m2, m1, m0, half, offset);
    inout  vin, vss, vref, vout, vsense, vc0, vc1, n1, n2;
    input  cal, sign, m4, m3, m2, m1, m0, half, offset;
    electrical vin, vss, vref, vout, vsense, vc0, vc1, n1, n2;
    electrical cal, sign, m4, m3, m2, m1, m0, half, offset;
    electrical div, tail, s2, d1, z1, c0t, a, c1t, nd, pg, sd;

    // ====================================================================
    // Parameters, written by the model bench from block simulations
    // ====================================================================

    // divider
    parameter real r_top   = 15e3;
    parameter real r_bot   = 30e3;

    // stage 1: pair, split vref-side device, load mirror
    parameter real gm      = 15e-6;     // fb-side device
    parameter real gm_u    = 6e-6;      // vref-side upper half
    parameter real g_u     = 40e-6;     // upper half, tail to s2
    parameter real i_half  = 2e-6;      // largest deviation of one side
    parameter real g_tail  = 1e-6;
    parameter real c_tail  = 0.1e-12;
    parameter real g_x     = 30e-6;     // lower half seen from s2
    parameter real c_s     = 0.1e-12;
    parameter real g_d1    = 12e-6;     // load diode
    parameter real c_d1    = 0.3e-12;
    parameter real g_mm    = 15e-6;     // load mirror into n1
    parameter real g1      = 1e-7;
    parameter real c_n1    = 0.3e-12;
    parameter real g_z     = 5e-4;      // n1 capacitor switch
    parameter real c_z     = 9e-12;

    // cascode compensation
    parameter real cc0     = 8.7e-12;
    parameter real g_c0    = 5e-4;
    parameter real c_c0p   = 0.05e-12;

    // stage 2: input, MA1 diode with current buffer, MA2, sink, damping
    parameter real gm2     = 25e-6;
    parameter real i_in2   = 5e-6;      // input bias, limit going down
    parameter real g_a     = 70e-6;
    parameter real c_a     = 0.3e-12;
    parameter real cc1     = 0.72e-12;
    parameter real g_c1    = 1e-3;
    parameter real c_c1p   = 0.05e-12;
    parameter real g_ma2   = 75e-6;
    parameter real i_ma2   = 5e-6;      // MA2 bias, limit going down
    parameter real g_sd    = 8e-6;      // sink units on d1
    parameter real g2      = 1.5e-7;
    parameter real c_n2    = 0.25e-12;
    parameter real c_x     = 20e-15;    // sink gates on d1 to n2
    parameter real g_d     = 3.3e-6;
    parameter real c_d     = 0.9e-12;

    // pass stage, EKV current is q^2 / (1 + theta q), q = ln(1 + exp((v - vt) / (2 n Ut)))
    parameter real is_drv  = 1e-5;
    parameter real vt_drv  = 0.7;
    parameter real n_drv   = 1.3;
    parameter real th_drv  = 0.1;
    parameter real r_deg   = 1.1e3;
    parameter real is_dio  = 1e-5;
    parameter real vt_dio  = 0.8;
    parameter real n_dio   = 1.3;
    parameter real th_dio  = 0.1;
    parameter real is_pass = 1e-4;
    parameter real vt_pass = 0.8;
    parameter real n_pass  = 1.3;
    parameter real th_pass = 0.1;
    parameter real lambda  = 0.02;
    parameter real c_pg    = 1e-12;

    // output
    parameter real c_load  = 200e-12;

    // trim DAC: change of the n1 current from the dumped code, each half
    // steered to nsd (sign set) or to nsn
    parameter real dac_nsd0 = -20e-9;
    parameter real dac_nsd1 = -40e-9;
    parameter real dac_nsd2 = -80e-9;
    parameter real dac_nsd3 = -160e-9;
    parameter real dac_nsd4 = -320e-9;
    parameter real dac_nsdh = -10e-9;
    parameter real dac_nsn0 = 20e-9;
    parameter real dac_nsn1 = 40e-9;
    parameter real dac_nsn2 = 80e-9;
    parameter real dac_nsn3 = 160e-9;
    parameter real dac_nsn4 = 320e-9;
    parameter real dac_nsnh = 10e-9;

    // operating levels of the characterised point
    parameter real tail_0  = 2.47;
    parameter real s2_0    = 2.40;
    parameter real d1_0    = 1.24;
    parameter real n1_0    = 1.15;
    parameter real a_0     = 2.32;
    parameter real n2_0    = 1.0;

    // switches and rails
    parameter real g_on    = 1e-3;
    parameter real g_rail  = 1e-4;
    parameter real v_rail  = 0.05;

    real hold, run, s, i_dac;
    real x_fb, x_ref, i_fb, i_ref, i_cas, i_mirror;
    real u2, i_in, i_out2;

    analog function real ekv;
        input v, is, vt, n, theta, ut;
        real v, is, vt, n, theta, ut, q;
        begin
            q = (v - vt) / (2 * n * ut);
            if (q < 40)
                q = ln(1 + exp(q));
            ekv = is * q * q / (1 + theta * q);
        end
    endfunction

    analog function real softplus;
        input x;
        real x;
        if (x > 40)
            softplus = x;
        else
            softplus = ln(1 + exp(x));
    endfunction

    analog function real level;
        input v;
        real v;
        level = 0.5 * (1 + tanh((v - 0.5) / 0.05));
    endfunction

    analog begin

        // ================================================================
        // Mode and trim code
        // ================================================================

        hold = level(V(cal, vss));
        run  = 1 - hold;
        s    = level(V(sign, vss));

        i_dac = level(V(m0, vss)) * (s * dac_nsd0 + (1 - s) * dac_nsn0)
              + level(V(m1, vss)) * (s * dac_nsd1 + (1 - s) * dac_nsn1)
              + level(V(m2, vss)) * (s * dac_nsd2 + (1 - s) * dac_nsn2)
              + level(V(m3, vss)) * (s * dac_nsd3 + (1 - s) * dac_nsn3)
              + level(V(m4, vss)) * (s * dac_nsd4 + (1 - s) * dac_nsn4)
              + level(V(half, vss)) * (s * dac_nsdh + (1 - s) * dac_nsnh);

        // ================================================================
        // Divider
        // ================================================================

        I(vsense, div) <+ V(vsense, div) / r_top;
        I(div, vss)    <+ V(div, vss) / r_bot;

        // ================================================================
        // Stage 1
        // ================================================================

        // inputs: both on vref in calibration, input offset on the fb side
        x_fb  = V(tail, vss) - tail_0 - run * V(div, vref) + V(offset, vss);
        x_ref = V(tail, vss) - tail_0;

        i_fb     = i_half * tanh(gm * x_fb / i_half);                                            // fb side into n1
        i_ref    = i_half * tanh((gm_u * x_ref + g_u * (V(tail, s2) - tail_0 + s2_0)) / i_half);  // upper half into s2
        i_cas    = g_x * (V(s2, vss) - s2_0);                                                      // lower half into d1
        i_mirror = g_mm * (V(d1, vss) - d1_0);

        I(tail, vss) <+ i_fb + i_ref + g_tail * (V(tail, vss) - tail_0) + c_tail * ddt(V(tail, vss));         // tail pole
        I(s2, vss)   <+ -i_ref + i_cas + c_s * ddt(V(s2, vss));                                                 // split-node pole
        I(d1, vss)   <+ -i_cas + g_d1 * (V(d1, vss) - d1_0) + c_d1 * ddt(V(d1, vss));                          // mirror pole
        I(n1, vss)   <+ -i_fb + i_mirror - i_dac + g1 * (V(n1, vss) - n1_0) + c_n1 * ddt(V(n1, vss));           // n1 pole

        // n1 capacitor through its switch, parked on vref in hold
        I(n1, z1)  <+ run * g_z * V(n1, z1);
        I(z1, vss) <+ c_z * ddt(V(z1, vss)) + hold * g_on * V(z1, vref);                // n1 zero

        // ================================================================
        // Cascode compensation, Cc0 into the split node
        // ================================================================

        I(vc0, c0t) <+ cc0 * ddt(V(vc0, c0t));                                        // LHP zero with the split node
        I(c0t, s2)  <+ run * g_c0 * V(c0t, s2);
        I(c0t, vss) <+ c_c0p * ddt(V(c0t, vss)) + hold * g_on * (V(c0t, vss) - s2_0);

        // ================================================================
        // Stage 2 with current-buffer compensation
        // ================================================================

        // input into the MA1 diode, exponential below its bias
        u2 = gm2 * (V(n1, vss) - n1_0);
        if (u2 < 0)
            i_in = i_in2 * (exp(u2 / i_in2) - 1);
        else
            i_in = u2;

        I(a, vss) <+ i_in + g_a * (V(a, vss) - a_0) + c_a * ddt(V(a, vss));             // current-buffer pole

        I(vc1, c1t) <+ cc1 * ddt(V(vc1, c1t));                                         // LHP zero with the MA1 diode
        I(c1t, a)   <+ run * g_c1 * V(c1t, a);
        I(c1t, vss) <+ c_c1p * ddt(V(c1t, vss)) + hold * g_on * (V(c1t, vss) - a_0);

        // MA2 into n2, which cannot carry less than nothing
        i_out2 = -g_ma2 * (V(a, vss) - a_0);
        if (i_out2 < 0)
            i_out2 = i_ma2 * (exp(i_out2 / i_ma2) - 1);

        I(n2, vss) <+ -i_out2 + g_sd * (V(d1, vss) - d1_0) + g2 * (V(n2, vss) - n2_0)
                      + c_n2 * ddt(V(n2, vss));                                      // n2 pole
        I(n2, d1)  <+ c_x * ddt(V(n2, d1));
        I(n2, vss) <+ g_rail * v_rail * (softplus(V(n2, vin) / v_rail) - softplus(V(vss, n2) / v_rail));   // rails

        // damping network, cut off in hold
        I(n2, nd)  <+ run * g_d * V(n2, nd);
        I(nd, vss) <+ c_d * ddt(V(nd, vss));                                          // damping zero

        // ================================================================
        // Pass stage
        // ================================================================

        I(pg, sd)   <+ run * ekv(V(n2, sd), is_drv, vt_drv, n_drv, th_drv, $vt);                  // driver
        I(sd, vss)  <+ V(sd, vss) / r_deg;
        I(vin, pg)  <+ ekv(V(vin, pg), is_dio, vt_dio, n_dio, th_dio, $vt) + c_pg * ddt(V(vin, pg)) // pass-gate pole
                       + hold * g_on * V(vin, pg);
        I(vin, vout) <+ ekv(V(vin, pg), is_pass, vt_pass, n_pass, th_pass, $vt) * (1 + lambda * V(vin, vout));

        // ================================================================
        // Output
        // ================================================================

        I(vout, vss) <+ c_load * ddt(V(vout, vss));                                   // output pole
    end
endmodule
