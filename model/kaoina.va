// kaoina three-op-amp bridge front end, behavioural model

`include "constants.vams"
`include "disciplines.vams"

// One op-amp: offset, own common-mode gain, input noise, input capacitance, two poles and a
// soft output limit around REF. The first pole node carries a0 times the input, the second
// follows it, and the output is driven through ro. The common-mode gain is the tail's,
// acm (1 + s/wz), plus the rising terms k1 s + k2 s^2 that the tail zero does not account for.
// The open-loop zero acts on the differential error only. Through the zero, k2 s^2 of the
// inverting input (a loop node) gives a loop gain that rises with s, and with tz < 0 that
// puts a real pole of the model in the right half plane at tens of MHz.
// Each input has its common-mode capacitance to ground (mostly the pair's gate to its well),
// and draws a current with the rate of the input error (the pair's gate-source coupling). The
// feedback network drives the inputs through R2, so a small difference between A1 and A2 shows in
// the front end's rejection. The error's term is written as contributions of its own, because held
// in an extra real variable of the macro it gave wrong ac results in OpenVAF, even at dplus = dminus = 0.
`define OPAMP(plus, minus, output, first, second, noise, a0, fp1, fp2, tz, vos, acm, fz, k1, k2, en, fc, cplus, cminus, dplus, dminus, ro) \
    common = (V(plus) + V(minus)) / 2 - V(ref); \
    rate = ddt(common); \
    error = V(plus) - V(minus) + vos + V(noise); \
    leak = acm * (common + rate / (`M_TWO_PI * fz)) + k1 * rate + k2 * ddt(rate); \
    I(plus) <+ cplus * ddt(V(plus)); \
    I(minus) <+ cminus * ddt(V(minus)); \
    I(plus) <+ dplus * ddt(V(plus) - V(minus)); \
    I(minus) <+ -dminus * ddt(V(plus) - V(minus)); \
    I(noise) <+ V(noise); \
    I(noise) <+ white_noise(en * en); \
    I(noise) <+ flicker_noise(en * en * fc, 1); \
    I(first) <+ V(first) - a0 * (error + tz * ddt(error) + leak) + ddt(V(first)) / (`M_TWO_PI * fp1); \
    I(second) <+ V(second) - V(first) + ddt(V(second)) / (`M_TWO_PI * fp2); \
    I(output) <+ (V(output) - V(ref) - vswing * tanh(V(second) / vswing)) / ro;

module kaoina(inp, inn, ref, out);
    inout inp, inn, ref, out;
    electrical inp, inn, ref, out;
    electrical outp, outn, fbp, fbn, difp, difn;
    electrical first1, second1, noise1, first2, second2, noise2, first3, second3, noise3;

    // A1 on INP
    parameter real a0_a1 = 1e5 from (0:inf);
    parameter real fp1_a1 = 13 from (0:inf);
    parameter real fp2_a1 = 2.5e6 from (0:inf);
    parameter real tz_a1 = 0;
    parameter real vos_a1 = 0;
    parameter real acm_a1 = 1e-8;
    parameter real fz_a1 = 128 from (0:inf);
    parameter real k1_a1 = 0;
    parameter real k2_a1 = 0;
    parameter real en_a1 = 40e-9 from [0:inf);
    parameter real fc_a1 = 100 from [0:inf);
    parameter real cplus_a1 = 0 from [0:inf);
    parameter real cminus_a1 = 0 from [0:inf);
    parameter real dplus_a1 = 0;
    parameter real dminus_a1 = 0;

    // A2 on INN
    parameter real a0_a2 = 1e5 from (0:inf);
    parameter real fp1_a2 = 13 from (0:inf);
    parameter real fp2_a2 = 2.5e6 from (0:inf);
    parameter real tz_a2 = 0;
    parameter real vos_a2 = 0;
    parameter real acm_a2 = 1e-8;
    parameter real fz_a2 = 128 from (0:inf);
    parameter real k1_a2 = 0;
    parameter real k2_a2 = 0;
    parameter real en_a2 = 40e-9 from [0:inf);
    parameter real fc_a2 = 100 from [0:inf);
    parameter real cplus_a2 = 0 from [0:inf);
    parameter real cminus_a2 = 0 from [0:inf);
    parameter real dplus_a2 = 0;
    parameter real dminus_a2 = 0;

    // A3, difference stage
    parameter real a0_a3 = 1e5 from (0:inf);
    parameter real fp1_a3 = 13 from (0:inf);
    parameter real fp2_a3 = 2.5e6 from (0:inf);
    parameter real tz_a3 = 0;
    parameter real vos_a3 = 0;
    parameter real acm_a3 = 1e-8;
    parameter real fz_a3 = 128 from (0:inf);
    parameter real k1_a3 = 0;
    parameter real k2_a3 = 0;
    parameter real en_a3 = 40e-9 from [0:inf);
    parameter real fc_a3 = 100 from [0:inf);
    parameter real cplus_a3 = 0 from [0:inf);
    parameter real cminus_a3 = 0 from [0:inf);
    parameter real dplus_a3 = 0;
    parameter real dminus_a3 = 0;

    // outputs
    parameter real ro = 10 from (0:inf);
    parameter real vswing = 1.55 from (0:inf);

    // gain network
    parameter real r2p = 240e3 from (0:inf);
    parameter real r2n = 240e3 from (0:inf);
    parameter real rg = 20e3 from (0:inf);
    parameter real cfp = 1.5e-12 from [0:inf);
    parameter real cfn = 1.5e-12 from [0:inf);
    parameter real r3p = 100e3 from (0:inf);
    parameter real r3n = 100e3 from (0:inf);
    parameter real r4p = 400e3 from (0:inf);
    parameter real r4n = 400e3 from (0:inf);

    real common, rate, error, leak;

    analog begin
        `OPAMP(inp, fbp, outp, first1, second1, noise1, a0_a1, fp1_a1, fp2_a1, tz_a1, vos_a1, acm_a1, fz_a1, k1_a1, k2_a1, en_a1, fc_a1, cplus_a1, cminus_a1, dplus_a1, dminus_a1, ro)
        `OPAMP(inn, fbn, outn, first2, second2, noise2, a0_a2, fp1_a2, fp2_a2, tz_a2, vos_a2, acm_a2, fz_a2, k1_a2, k2_a2, en_a2, fc_a2, cplus_a2, cminus_a2, dplus_a2, dminus_a2, ro)
        `OPAMP(difp, difn, out, first3, second3, noise3, a0_a3, fp1_a3, fp2_a3, tz_a3, vos_a3, acm_a3, fz_a3, k1_a3, k2_a3, en_a3, fc_a3, cplus_a3, cminus_a3, dplus_a3, dminus_a3, ro)

        // first stage, G1 = 1 + (r2p + r2n) / rg
        I(outp, fbp) <+ V(outp, fbp) / r2p + cfp * ddt(V(outp, fbp));
        I(outn, fbn) <+ V(outn, fbn) / r2n + cfn * ddt(V(outn, fbn));
        I(fbp, fbn) <+ V(fbp, fbn) / rg;
        I(outp, fbp) <+ white_noise(4 * `P_K * $temperature / r2p, "r2p");
        I(outn, fbn) <+ white_noise(4 * `P_K * $temperature / r2n, "r2n");
        I(fbp, fbn) <+ white_noise(4 * `P_K * $temperature / rg, "rg");

        // difference stage, G2 = r4 / r3
        I(outp, difp) <+ V(outp, difp) / r3p;
        I(difp, ref) <+ V(difp, ref) / r4p;
        I(outn, difn) <+ V(outn, difn) / r3n;
        I(difn, out) <+ V(difn, out) / r4n;
        I(outp, difp) <+ white_noise(4 * `P_K * $temperature / r3p, "r3p");
        I(difp, ref) <+ white_noise(4 * `P_K * $temperature / r4p, "r4p");
        I(outn, difn) <+ white_noise(4 * `P_K * $temperature / r3n, "r3n");
        I(difn, out) <+ white_noise(4 * `P_K * $temperature / r4n, "r4n");
    end
endmodule
