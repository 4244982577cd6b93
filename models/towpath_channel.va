// Behavioural model of the towpath-sipm channel: transimpedance, pole pair, post-amplifier pole, trimmed baseline, output noise.

`include "constants.vams"
`include "disciplines.vams"

module towpath_channel(vdd, vss, in, out, code5, code4, code3, code2, code1, code0, half);
    inout vdd, vss, in, out;
    input code5, code4, code3, code2, code1, code0, half;
    electrical vdd, vss, in, out, code5, code4, code3, code2, code1, code0, half;
    electrical pair, slope, post;

    // SIGNAL PATH
    parameter real tz = 10e3 from (0:inf);                 // ohm, settled transimpedance
    parameter real fn = 40e6 from (0:inf);                 // Hz, natural frequency of the pole pair
    parameter real zeta = 0.7 from (0:inf);                // damping of the pole pair
    parameter real fp = 200e6 from (0:inf);                // Hz, post-amplifier pole
    parameter real swing = 1.0 from (0:inf);               // V, output step at which the output limits

    // BASELINE
    parameter real offset = 0.8;                           // V, output at code 0, half off, no input current
    parameter real step = 10e-3;                           // V per code
    parameter real half_step = 5e-3;                       // V, half cell

    // OUTPUT NOISE DENSITY AT LOW FREQUENCY
    parameter real noise_white = 1e-15 from [0:inf);       // V^2/Hz
    parameter real noise_flicker = 0 from [0:inf);         // V^2, density times frequency

    // TERMINALS
    parameter real rin = 1 from (0:inf);                   // ohm, kept small so the SiPM capacitance adds no pole
    parameter real rout = 10 from (0:inf);                 // ohm

    real wn, wp, code, baseline, signal, ratio, knee;

    analog begin
        wn = 2 * `M_PI * fn;
        wp = 2 * `M_PI * fp;

        // input current sensed across rin
        I(in, vss) <+ V(in, vss) / rin;
        signal = tz * V(in, vss) / rin;

        // pole pair: pair'' / wn^2 + 2 zeta pair' / wn + pair = signal + noise
        I(pair) <+ ddt(V(pair)) / wn - V(slope);
        I(slope) <+ ddt(V(slope)) / wn + 2 * zeta * V(slope) + V(pair) - signal;
        I(slope) <+ white_noise(noise_white, "white");
        I(slope) <+ flicker_noise(noise_flicker, 1, "flicker");

        // post-amplifier pole and output limit: post'/wp + post = pair / (1 + (pair/swing)^16)^(1/16)
        // The core clips hard, so the knee is sharp. A tanh fitted to the core's DC transfer at tt
        // falls 12 % short at 50 uA, where the core is within 0.5 % of linear.
        ratio = V(pair) / swing;
        knee = ratio * ratio;
        knee = knee * knee;
        knee = knee * knee;
        knee = knee * knee;
        I(post) <+ ddt(V(post)) / wp + V(post) - V(pair) / pow(1 + knee, 1.0 / 16);

        // trimmed baseline, each bit weighted by its logic level
        code = 32 * V(code5, vss) + 16 * V(code4, vss) + 8 * V(code3, vss)
             + 4 * V(code2, vss) + 2 * V(code1, vss) + V(code0, vss);
        code = code / max(V(vdd, vss), 0.1);
        baseline = offset + step * code + half_step * V(half, vss) / max(V(vdd, vss), 0.1);

        I(out, vss) <+ (V(out, vss) - baseline - V(post)) / rout;
    end
endmodule
