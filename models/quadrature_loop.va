// SPRY-QUADRATURE loop model

`include "disciplines.vams"
`include "constants.vams"

// Current-gain integrator and its output buffers
// C1 or C2 sits outside, on z. gz is the real part of the admittance at z
// at the oscillation frequency, which the cell's inner phase can make negative.
// The current gain and the buffers delay their signals through first-order
// all-pass sections, which keep the gain flat as the measured ones are.
module integrator(p, z, wp, wn, vcm, en);
    inout p, z, wp, wn, vcm, en;
    electrical p, z, wp, wn, vcm, en;
    electrical lag, bufp, bufn;

    parameter real b = 1.0 from (0:inf);
    parameter real delay = 0 from [0:inf);
    parameter real rp = 800 from (0:inf);
    parameter real gz = 0;
    parameter real cz = 0 from [0:inf);
    parameter real kp = 1 from (0:inf);
    parameter real delayp = 0 from [0:inf);
    parameter real kn = 1 from (0:inf);
    parameter real delayn = 0 from [0:inf);

    real on;

    analog begin
        on = min(max(V(en), 0.0), 1.0);

        // input held at vcm
        I(p, vcm) <+ V(p, vcm) / rp;

        // current gain, delayed
        I(lag) <+ V(lag) - V(p, vcm);
        I(lag) <+ 0.5 * delay * ddt(V(lag));
        I(vcm, z) <+ on * b * (2 * V(lag) - V(p, vcm)) / rp;

        // output conductance and capacitance at z
        I(z, vcm) <+ on * gz * V(z, vcm) + cz * ddt(V(z, vcm));

        // buffers w+ and w-, delayed
        I(bufp) <+ V(bufp) - V(z, vcm);
        I(bufp) <+ 0.5 * delayp * ddt(V(bufp));
        I(bufn) <+ V(bufn) - V(z, vcm);
        I(bufn) <+ 0.5 * delayn * ddt(V(bufn));
        V(wp, vcm) <+ kp * (2 * V(bufp) - V(z, vcm));
        V(wn, vcm) <+ -kn * (2 * V(bufn) - V(z, vcm));
    end
endmodule

// A2 stage, gain from z to w set by vctl
// A2 follows the square root of the control current, which rises from v0
// over a width s, and m stands for the pair's degeneration. The phase at the
// oscillation frequency is a lag tau of the gain and a part tauf dv/dt that
// does not scale with A2.
module a2stage(z, w, vctl, vcm, en);
    inout z, w, vctl, vcm, en;
    electrical z, w, vctl, vcm, en;
    electrical lag, lead;

    parameter real k = 5 from (0:inf);
    parameter real v0 = 0.65;
    parameter real s = 0.05 from (0:inf);
    parameter real m = 0 from [0:inf);
    parameter real tau = 0 from [0:inf);
    parameter real tauf = 0;
    parameter real kpair = 0.3 from (0:inf);
    parameter real vpos = 1.0 from (0:inf);
    parameter real vneg = 0.5 from (0:inf);

    real on, control, gain, vpair, pair, out;

    analog begin
        on = min(max(V(en), 0.0), 1.0);

        // gain law over vctl
        control = 0.5 * (V(vctl) - v0 + sqrt(pow(V(vctl) - v0, 2) + s * s));
        gain = k * sqrt(control) / (1 + m * sqrt(control));

        // input limit of the pair, then the lag
        vpair = kpair * gain + 1e-3;
        pair = gain * vpair * tanh(V(z, vcm) / vpair);
        I(lag) <+ V(lag) - pair;
        I(lag) <+ tau * ddt(V(lag));

        // output swing, and the part of the phase that does not scale with A2
        if (V(lag) > 0)
            out = vpos * tanh(V(lag) / vpos);
        else
            out = vneg * tanh(V(lag) / vneg);
        I(lead) <+ V(lead);
        I(lead) <+ -tauf * ddt(V(z, vcm));
        V(w, vcm) <+ on * (out - V(lead));
    end
endmodule

// AGC: rectifier against its replica, envelope filter, error OTA, loop
// filter, attack and boost, clamp and preset
// The rectifier reads zero at zero amplitude and the replica reads margin,
// so the internal nodes rs and rf carry levels relative to that reading.
// cz is the loop capacitor's top plate.
module agc(ip, in, qp, qn, vcm, en, vctl);
    inout ip, in, qp, qn, vcm, en, vctl;
    electrical ip, in, qp, qn, vcm, en, vctl;
    electrical rs, rf, cz;

    parameter real grect = 0.8 from (0:inf);
    parameter real vsm = 0.045 from (0:inf);
    parameter real margin = 0.035;
    parameter real rrect = 8e3 from (0:inf);
    parameter real rfilter = 53e3 from (0:inf);
    parameter real cfilter = 3e-12 from (0:inf);
    parameter real gm = 0.85e-6 from (0:inf);
    parameter real itail = 0.3e-6 from (0:inf);
    parameter real iattack = 0.6e-6 from [0:inf);
    parameter real vn = 0.036 from (0:inf);
    parameter real ratio = 1.2 from (0:inf);
    parameter real share = 1.0 / 3.0 from [0:inf);
    parameter real gk = 20e-6 from [0:inf);
    parameter real vk = 0.9;
    parameter real sk = 0.02 from (0:inf);
    parameter real rzero = 250e3 from (0:inf);
    parameter real cloop = 24e-12 from (0:inf);
    parameter real vpreset = 0.85;
    parameter real rpreset = 10e3 from (0:inf);
    parameter real ismooth = 1e-10 from (0:inf);

    real on, level, error, rp_side, rf_side, attack, boost, clamp, excess;

    analog begin
        on = min(max(V(en), 0.0), 1.0);

        // rectifier: soft maximum of the four phases
        level = grect * vsm * ln(0.25 * (exp(V(ip, vcm) / vsm) + exp(V(in, vcm) / vsm)
                                       + exp(V(qp, vcm) / vsm) + exp(V(qn, vcm) / vsm)));
        I(rs) <+ (V(rs) - level) / rrect;

        // envelope filter, lifted by the clamp above vk
        excess = V(vctl) - vk;
        clamp = gk * 0.5 * (excess + sqrt(excess * excess + sk * sk));
        I(rs, rf) <+ V(rs, rf) / rfilter;
        I(rf) <+ cfilter * ddt(V(rf)) - on * clamp;

        // error OTA into vctl, positive while the envelope is below the replica
        error = margin - V(rf);
        I(vctl) <+ -on * itail * tanh(gm * error / itail);

        // loop filter
        I(vctl, cz) <+ V(vctl, cz) / rzero;
        I(cz) <+ cloop * ddt(V(cz));

        // attack and boost pair on one tail, split in two halves
        rp_side = iattack / (1 + exp((margin - V(rf)) / vn));
        rf_side = iattack - rp_side;
        attack = share * 0.5 * (0.5 * rp_side - 0.5 * ratio * rf_side
                 + sqrt(pow(0.5 * rp_side - 0.5 * ratio * rf_side, 2) + ismooth * ismooth));
        boost = 0.5 * (0.5 * rf_side - 0.5 * ratio * rp_side
                 + sqrt(pow(0.5 * rf_side - 0.5 * ratio * rp_side, 2) + ismooth * ismooth));
        I(cz) <+ on * (attack - boost);

        // preset while en is low
        I(vctl) <+ (1 - on) * (V(vctl) - vpreset) / rpreset;
    end
endmodule
