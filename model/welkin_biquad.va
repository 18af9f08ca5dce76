// welkin_biquad: behavioural (reference) model of the SC bandpass biquad, for OpenVAF.
//
// The block is sampled (H(z)), but OpenVAF has no event control, so the model is a
// continuous-time 2nd-order bandpass whose poles are the z-plane poles mapped by s = ln(z)/T
// and whose gain matches |H(e^jwT)| at f0. Difference equations (topology.md, LDI loop,
// v1 updated on phi2, v2 updated on phi1 from v1 of the previous phi2):
//   v2[n] = v2[n-1] + a12*v1[n-1]
//   v1[n] = (1-aq)*v1[n-1] + ain*vin[n] - a21*v2[n]
//   => H(z) = ain*z*(z-1) / (z^2 - (2-aq-k)*z + (1-aq)),  k = a21*a12,
//   a* = c_*/c_a (int1 branches), a12 = c_12/c_b.
// Zero at z=1 -> s=0; zero at z=0 is a pure advance (|z|=1 on the unit circle): dropped.
// Not modelled: sampling/holding, aliasing, clock feedthrough, charge injection, noise,
// slew, finite OTA gain/GB, output swing limits. clk is accepted and ignored.
`include "constants.vams"
`include "disciplines.vams"

module welkin_biquad(inp, inn, outp, outn, clk, vcm, ibias_10u, avdd, avss);
    inout inp, inn, outp, outn, clk, vcm, ibias_10u, avdd, avss;
    electrical inp, inn, outp, outn, clk, vcm, ibias_10u, avdd, avss;
    electrical x1, x2;  // internal states (volts, scaled by w0)

    parameter real c_in = 3 from (0:inf);
    parameter real c_q = 3 from (0:inf);
    parameter real c_21 = 8 from (0:inf);
    parameter real c_a = 51 from (0:inf);
    parameter real c_12 = 8 from (0:inf);
    parameter real c_b = 51 from (0:inf);
    parameter real f_clk = 4e6 from (0:inf);
    parameter real g_leak = 1e-12 from [0:inf);   // tiny load on inputs, clk, vcm, supply
    parameter real r_bias = 60e3 from (0:inf);    // ibias_10u: ~0.6 V at 10 uA, like a diode

    real t_clk, ain, aq, k, bb, cc, w0, a1, re_s, im_s, th, g, hmag;
    real cr, ci, c2r, c2i, nr, ni, dr, di;

    analog begin
        t_clk = 1.0 / f_clk;
        ain = c_in / c_a;
        aq = c_q / c_a;
        k = (c_21 / c_a) * (c_12 / c_b);
        bb = 2.0 - aq - k;            // z^2 - bb*z + cc
        cc = 1.0 - aq;
        if (bb * bb < 4.0 * cc) begin // complex pair (the design case)
            re_s = 0.5 * ln(cc) / t_clk;
            th = acos(bb / (2.0 * sqrt(cc)));
            im_s = th / t_clk;
            a1 = -2.0 * re_s;
            w0 = sqrt(re_s * re_s + im_s * im_s);
        end else begin                // two real z poles, assumed in (0,1)
            re_s = ln(0.5 * (bb + sqrt(bb * bb - 4.0 * cc))) / t_clk;
            im_s = ln(0.5 * (bb - sqrt(bb * bb - 4.0 * cc))) / t_clk;
            a1 = -(re_s + im_s);
            w0 = sqrt(re_s * im_s);
        end
        // |H(z)| at z = exp(j*w0*T)
        cr = cos(w0 * t_clk); ci = sin(w0 * t_clk);
        c2r = cos(2.0 * w0 * t_clk); c2i = sin(2.0 * w0 * t_clk);
        nr = c2r - cr; ni = c2i - ci;
        dr = c2r - bb * cr + cc; di = c2i - bb * ci;
        hmag = ain * sqrt((nr * nr + ni * ni) / (dr * dr + di * di));
        // CT bandpass K*s/(s^2 + a1*s + w0^2) peaks at w0 with K/a1: K = a1*hmag; g = K/w0
        g = a1 * hmag / w0;

        // x1' / w0 = -(a1/w0)*x1 - x2 + g*vd ;  x2' / w0 = x1  =>  x1 = K s vd/(s^2+a1 s+w0^2)
        I(x1) <+ ddt(V(x1)) / w0 + (a1 / w0) * V(x1) + V(x2) - g * V(inp, inn);
        I(x2) <+ ddt(V(x2)) / w0 - V(x1);

        V(outp, avss) <+ V(vcm, avss) + 0.5 * V(x1);
        V(outn, avss) <+ V(vcm, avss) - 0.5 * V(x1);

        I(inp, avss) <+ g_leak * V(inp, avss);
        I(inn, avss) <+ g_leak * V(inn, avss);
        I(clk, avss) <+ g_leak * V(clk, avss);
        I(vcm, avss) <+ g_leak * V(vcm, avss);
        I(avdd, avss) <+ g_leak * V(avdd, avss);
        I(ibias_10u, avss) <+ V(ibias_10u, avss) / r_bias;
    end
endmodule
