// SPRY-QUADRATURE loop model

`include "disciplines.vams"
`include "constants.vams"

// Current-gain integrator with its output buffers
//
// The input p is held at vcm through rp. The cell puts b times the input
// current, lagged by tau, into z, where gz and cz load it; the integrating
// capacitor itself is outside. wp and wn follow z around vcm with their own
// gains and lags. gz is the real part of the measured admittance at the
// oscillation frequency and may be negative.
module integrator(p, z, wp, wn, vcm, en);
    inout p, z, wp, wn, vcm, en;
    electrical p, z, wp, wn, vcm, en;
    electrical lag, bufp, bufn;

    parameter real b = 1.0 from (0:inf);
    parameter real tau = 0 from [0:inf);
    parameter real rp = 800 from (0:inf);
    parameter real gz = 0;
    parameter real cz = 0 from [0:inf);
    parameter real kp = 1 from (0:inf);
    parameter real taup = 0 from [0:inf);
    parameter real kn = 1 from (0:inf);
    parameter real taun = 0 from [0:inf);

    real on;

    analog begin
        on = min(max(V(en), 0.0), 1.0);

        // input held at vcm
        I(p, vcm) <+ V(p, vcm) / rp;

        // current gain, lagged
        I(lag) <+ V(lag) - V(p, vcm);
        I(lag) <+ tau * ddt(V(lag));
        I(vcm, z) <+ on * b * V(lag) / rp;

        // output conductance and capacitance at z
        I(z, vcm) <+ on * gz * V(z, vcm) + cz * ddt(V(z, vcm));

        // buffers w+ and w-
        I(bufp) <+ V(bufp) - V(z, vcm);
        I(bufp) <+ taup * ddt(V(bufp));
        I(bufn) <+ V(bufn) - V(z, vcm);
        I(bufn) <+ taun * ddt(V(bufn));
        V(wp, vcm) <+ kp * V(bufp);
        V(wn, vcm) <+ -kn * V(bufn);
    end
endmodule

// A2 stage: voltage gain from z to w set by vctl
//
// The gain follows the square root of the control current, which rises
// smoothly from v0 with width s; m is the pair's degeneration. The pair
// limits at vpair = kpair A2 on the input side, and w saturates at vpos
// above and vneg below vcm. The measured phase at the oscillation frequency
// is a lag tau of the gain plus a term tauf dv/dt that does not scale with A2.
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

        // pair limit, then the lag
        vpair = kpair * gain + 1e-3;
        pair = gain * vpair * tanh(V(z, vcm) / vpair);
        I(lag) <+ V(lag) - pair;
        I(lag) <+ tau * ddt(V(lag));

        // output swing
        if (V(lag) > 0)
            out = vpos * tanh(V(lag) / vpos);
        else
            out = vneg * tanh(V(lag) / vneg);
        I(lead) <+ V(lead);
        I(lead) <+ -tauf * ddt(V(z, vcm));
        V(w, vcm) <+ on * (out - V(lead));
    end
endmodule

// Amplitude control: rectifier against its replica, envelope filter, error
// OTA into the loop filter, attack and boost on the loop capacitor, clamp
// and preset
//
// The rectifier is a soft maximum of the four outputs with width vsm and
// follower gain grect, so it reads zero at zero amplitude. The replica
// reads margin above that. Internal nodes rs, rf and cz are the rectifier
// source, the filtered envelope and the loop capacitor.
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
    parameter real share = 0.3333 from [0:inf);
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
