// hacvar: the 24 GHz LNA macro as a behavioural two-port, for records too long for transistors.
// Its parameters come from the transistors at one corner (make model-check); none is a default to use.
//
// With v1 = V(rfin, vss), v2 = V(rfout, vss), s normalised to w0 = 2 pi f0, and q the third-order part of
// Q1's collector current:
//   I1 = Y11(s) v1 + Y12(s) v2 + T1(s) q              input admittance, reverse term
//   I2 = Y21(s) v1 + Y22(s) v2 + T2(s) q              forward transconductance, output admittance
//   x  = H1(s) v1 + H2(s) v2                          Q1's base-emitter voltage
//   q  = k3 x^3
// Every transfer F is taken with both ports shorted, and all share three pole pairs (one vector fit):
//   F(s) = d + e s + sum over pairs k of [a_k phi_k(s) + b_k psi_k(s)],   e = 0 for H and T
//   phi_k(s) = 1/(s - pk) + 1/(s - pk*),  psi_k(s) = j/(s - pk) - j/(s - pk*),  pk = pk_re + j pk_im
// The cubic sits where the transistors' does, so its products leave through T1 and T2, and x takes its
// share from v2 (as large as v1's near 20 GHz). Two paths are left out. Q1's charge nonlinearity: with a
// ddt of x^3 in q, the ports and x held nonlinear capacitances of either sign and the transient stopped.
// The products' own return into x (the emitter degeneration's): the fitted H3's constant term made
// x = ... + H3 k3 x^3 fold at some 70 mV, and for the products that return is fifth-order (notes).
// Each of I1, I2 and x holds two states (xr, xi) for each pair k, driven by its inputs w (v1, v2 and q):
//   tau dxr/dt =  pk_re xr + pk_im xi + 2 sum_j a_jk w_j
//   tau dxi/dt = -pk_im xr + pk_re xi - 2 sum_j b_jk w_j,   tau = 1/w0,
// so that the sum of xr over k is the pole part of the row.
// Noise: a white current at the output, sized so that NF at 24 GHz is the transistors' (source at 290 K).
// Supply: a constant current idd from vdd to vss; iref sees the reference leg as a resistor riref.
//
// The gain step: every fitted quantity but f0 and k3 has a low-gain twin (lo_...) with states of its own,
// and the gain state g (0 high, 1 low) blends the two: I = (1 - g) I_hi + g I_lo, and so the noise power,
// idd and iref's conductance. k3 is shared, since Q1's bias does not move with the gain.
//   u = smoothstep of V(glo, vss) from glo_off to glo_on, u = 3 r^2 - 2 r^3
//   dg/dt = (u - g) / tau_rise while u > g (GLO rising, the gain falling), else (u - g) / tau_fall
// A first-order lag brings a 12 dB step within 0.5 dB in about 3.9 tau when the gain falls and 2.6 tau
// when it rises, so each tau is fitted so that the model settles as the transistors do, never set to
// their settling time. GLO itself only leaks to vss through rglo.
// Only ddt is used: OpenVAF compiles no cross, timer, transition, idtmod or absdelay correctly.
// Twelve states (one pair per driving voltage) gave wrong reactive terms at the ports in ngspice (notes).

`include "disciplines.vams"
`include "constants.vams"

// the two states of one pole pair (pr + j pi), driven by da (real part) and db (imaginary part)
`define POLE_PAIR(xr, xi, pr, pi, da, db) \
    I(xr) <+ tau * ddt(V(xr)) - (pr * V(xr) + pi * V(xi) + 2 * (da)); \
    I(xi) <+ tau * ddt(V(xi)) - (-pi * V(xr) + pr * V(xi) - 2 * (db));

module hacvar(rfin, rfout, vdd, vss, iref, glo);
    inout rfin, rfout, vdd, vss, iref, glo;
    electrical rfin, rfout, vdd, vss, iref, glo;
    // states of I1 (s1), I2 (s2) and x (sx) for pole pairs 1 to 3, and x itself, in the high gain
    electrical s1p1r, s1p1i, s1p2r, s1p2i, s1p3r, s1p3i;
    electrical s2p1r, s2p1i, s2p2r, s2p2i, s2p3r, s2p3i;
    electrical sxp1r, sxp1i, sxp2r, sxp2i, sxp3r, sxp3i, vbe;
    // the same in the low gain
    electrical l1p1r, l1p1i, l1p2r, l1p2i, l1p3r, l1p3i;
    electrical l2p1r, l2p1i, l2p2r, l2p2i, l2p3r, l2p3i;
    electrical lxp1r, lxp1i, lxp2r, lxp2i, lxp3r, lxp3i, lo_vbe;
    // the gain state g
    electrical lag;

    parameter real f0 = 24e9 from (0:inf);          // Hz, the frequency that normalises s
    // pole pairs (stable: real parts below 0)
    parameter real p1_re = -0.1 from (-inf:0), p1_im = 0.8 from (0:inf);
    parameter real p2_re = -0.3 from (-inf:0), p2_im = 0.9 from (0:inf);
    parameter real p3_re = -2 from (-inf:0), p3_im = 3 from (0:inf);
    // Y11, input admittance (S)
    parameter real y11_d = 0.02, y11_e = 0, y11_a1 = 0, y11_b1 = 0, y11_a2 = 0, y11_b2 = 0, y11_a3 = 0, y11_b3 = 0;
    // Y12, reverse term (S)
    parameter real y12_d = 0, y12_e = 0, y12_a1 = 0, y12_b1 = 0, y12_a2 = 0, y12_b2 = 0, y12_a3 = 0, y12_b3 = 0;
    // Y21, forward transconductance (S)
    parameter real y21_d = 0, y21_e = 0, y21_a1 = 0, y21_b1 = 0, y21_a2 = 0, y21_b2 = 0, y21_a3 = 0, y21_b3 = 0;
    // Y22, output admittance (S)
    parameter real y22_d = 0.02, y22_e = 0, y22_a1 = 0, y22_b1 = 0, y22_a2 = 0, y22_b2 = 0, y22_a3 = 0, y22_b3 = 0;
    // H1, H2 (V/V): Q1's base-emitter voltage per port voltage
    parameter real h1_d = 1, h1_a1 = 0, h1_b1 = 0, h1_a2 = 0, h1_b2 = 0, h1_a3 = 0, h1_b3 = 0;
    parameter real h2_d = 0, h2_a1 = 0, h2_b1 = 0, h2_a2 = 0, h2_b2 = 0, h2_a3 = 0, h2_b3 = 0;
    // T1, T2 (A/A): port currents per ampere of q
    parameter real t1_d = 0, t1_a1 = 0, t1_b1 = 0, t1_a2 = 0, t1_b2 = 0, t1_a3 = 0, t1_b3 = 0;
    parameter real t2_d = 0, t2_a1 = 0, t2_b1 = 0, t2_a2 = 0, t2_b2 = 0, t2_a3 = 0, t2_b3 = 0;
    parameter real k3 = 0;                           // A/V^3, cubic of Q1's collector current in x
    parameter real sn = 0 from [0:inf);              // A^2/Hz, white output noise current
    parameter real idd = 0 from [0:inf);             // A, supply current
    parameter real riref = 1e3 from (0:inf);         // ohm, the reference pin's operating point

    // the low gain's set
    parameter real lo_p1_re = -0.1 from (-inf:0), lo_p1_im = 0.8 from (0:inf);
    parameter real lo_p2_re = -0.3 from (-inf:0), lo_p2_im = 0.9 from (0:inf);
    parameter real lo_p3_re = -2 from (-inf:0), lo_p3_im = 3 from (0:inf);
    parameter real lo_y11_d = 0.02, lo_y11_e = 0, lo_y11_a1 = 0, lo_y11_b1 = 0, lo_y11_a2 = 0, lo_y11_b2 = 0, lo_y11_a3 = 0, lo_y11_b3 = 0;
    parameter real lo_y12_d = 0, lo_y12_e = 0, lo_y12_a1 = 0, lo_y12_b1 = 0, lo_y12_a2 = 0, lo_y12_b2 = 0, lo_y12_a3 = 0, lo_y12_b3 = 0;
    parameter real lo_y21_d = 0, lo_y21_e = 0, lo_y21_a1 = 0, lo_y21_b1 = 0, lo_y21_a2 = 0, lo_y21_b2 = 0, lo_y21_a3 = 0, lo_y21_b3 = 0;
    parameter real lo_y22_d = 0.02, lo_y22_e = 0, lo_y22_a1 = 0, lo_y22_b1 = 0, lo_y22_a2 = 0, lo_y22_b2 = 0, lo_y22_a3 = 0, lo_y22_b3 = 0;
    parameter real lo_h1_d = 1, lo_h1_a1 = 0, lo_h1_b1 = 0, lo_h1_a2 = 0, lo_h1_b2 = 0, lo_h1_a3 = 0, lo_h1_b3 = 0;
    parameter real lo_h2_d = 0, lo_h2_a1 = 0, lo_h2_b1 = 0, lo_h2_a2 = 0, lo_h2_b2 = 0, lo_h2_a3 = 0, lo_h2_b3 = 0;
    parameter real lo_t1_d = 0, lo_t1_a1 = 0, lo_t1_b1 = 0, lo_t1_a2 = 0, lo_t1_b2 = 0, lo_t1_a3 = 0, lo_t1_b3 = 0;
    parameter real lo_t2_d = 0, lo_t2_a1 = 0, lo_t2_b1 = 0, lo_t2_a2 = 0, lo_t2_b2 = 0, lo_t2_a3 = 0, lo_t2_b3 = 0;
    parameter real lo_sn = 0 from [0:inf);
    parameter real lo_idd = 0 from [0:inf);
    parameter real lo_riref = 1e3 from (0:inf);

    // GLO: the window of the smoothstep (the lowest vddd less 0.1 V on top), each edge's lag, the leak
    parameter real glo_off = 0.1, glo_on = 0.98 from (glo_off:inf);
    parameter real tau_rise = 1e-9 from (0:inf);    // s, GLO rising: into the low gain
    parameter real tau_fall = 1e-9 from (0:inf);    // s, GLO falling: into the high gain
    parameter real rglo = 1e9 from (0:inf);          // ohm

    real tau, v1, v2, q, lo_q, r, u, g, rate;

    analog begin
        tau = 1 / (2 * `M_PI * f0);
        v1 = V(rfin, vss);
        v2 = V(rfout, vss);
        q = k3 * V(vbe) * V(vbe) * V(vbe);
        lo_q = k3 * V(lo_vbe) * V(lo_vbe) * V(lo_vbe);

        // the gain state: smoothstep of V(glo), then the lag of its edge
        r = min(max((V(glo, vss) - glo_off) / (glo_on - glo_off), 0), 1);
        u = r * r * (3 - 2 * r);
        g = V(lag);
        // The lag's row is scaled to nanoseconds, so that it is of the size of the others. Its rate has a kink
        // where u = g, never a jump, so Newton sees no step when an edge ends.
        if (u > g)
            rate = (u - g) / tau_rise;
        else
            rate = (u - g) / tau_fall;
        I(lag) <+ 1e-9 * (ddt(V(lag)) - rate);
        I(glo, vss) <+ V(glo, vss) / rglo;

        // high gain: I1, I2 and x
        `POLE_PAIR(s1p1r, s1p1i, p1_re, p1_im, y11_a1 * v1 + y12_a1 * v2 + t1_a1 * q, y11_b1 * v1 + y12_b1 * v2 + t1_b1 * q)
        `POLE_PAIR(s1p2r, s1p2i, p2_re, p2_im, y11_a2 * v1 + y12_a2 * v2 + t1_a2 * q, y11_b2 * v1 + y12_b2 * v2 + t1_b2 * q)
        `POLE_PAIR(s1p3r, s1p3i, p3_re, p3_im, y11_a3 * v1 + y12_a3 * v2 + t1_a3 * q, y11_b3 * v1 + y12_b3 * v2 + t1_b3 * q)
        `POLE_PAIR(s2p1r, s2p1i, p1_re, p1_im, y21_a1 * v1 + y22_a1 * v2 + t2_a1 * q, y21_b1 * v1 + y22_b1 * v2 + t2_b1 * q)
        `POLE_PAIR(s2p2r, s2p2i, p2_re, p2_im, y21_a2 * v1 + y22_a2 * v2 + t2_a2 * q, y21_b2 * v1 + y22_b2 * v2 + t2_b2 * q)
        `POLE_PAIR(s2p3r, s2p3i, p3_re, p3_im, y21_a3 * v1 + y22_a3 * v2 + t2_a3 * q, y21_b3 * v1 + y22_b3 * v2 + t2_b3 * q)
        `POLE_PAIR(sxp1r, sxp1i, p1_re, p1_im, h1_a1 * v1 + h2_a1 * v2, h1_b1 * v1 + h2_b1 * v2)
        `POLE_PAIR(sxp2r, sxp2i, p2_re, p2_im, h1_a2 * v1 + h2_a2 * v2, h1_b2 * v1 + h2_b2 * v2)
        `POLE_PAIR(sxp3r, sxp3i, p3_re, p3_im, h1_a3 * v1 + h2_a3 * v2, h1_b3 * v1 + h2_b3 * v2)

        // low gain: I1, I2 and x
        `POLE_PAIR(l1p1r, l1p1i, lo_p1_re, lo_p1_im, lo_y11_a1 * v1 + lo_y12_a1 * v2 + lo_t1_a1 * lo_q, lo_y11_b1 * v1 + lo_y12_b1 * v2 + lo_t1_b1 * lo_q)
        `POLE_PAIR(l1p2r, l1p2i, lo_p2_re, lo_p2_im, lo_y11_a2 * v1 + lo_y12_a2 * v2 + lo_t1_a2 * lo_q, lo_y11_b2 * v1 + lo_y12_b2 * v2 + lo_t1_b2 * lo_q)
        `POLE_PAIR(l1p3r, l1p3i, lo_p3_re, lo_p3_im, lo_y11_a3 * v1 + lo_y12_a3 * v2 + lo_t1_a3 * lo_q, lo_y11_b3 * v1 + lo_y12_b3 * v2 + lo_t1_b3 * lo_q)
        `POLE_PAIR(l2p1r, l2p1i, lo_p1_re, lo_p1_im, lo_y21_a1 * v1 + lo_y22_a1 * v2 + lo_t2_a1 * lo_q, lo_y21_b1 * v1 + lo_y22_b1 * v2 + lo_t2_b1 * lo_q)
        `POLE_PAIR(l2p2r, l2p2i, lo_p2_re, lo_p2_im, lo_y21_a2 * v1 + lo_y22_a2 * v2 + lo_t2_a2 * lo_q, lo_y21_b2 * v1 + lo_y22_b2 * v2 + lo_t2_b2 * lo_q)
        `POLE_PAIR(l2p3r, l2p3i, lo_p3_re, lo_p3_im, lo_y21_a3 * v1 + lo_y22_a3 * v2 + lo_t2_a3 * lo_q, lo_y21_b3 * v1 + lo_y22_b3 * v2 + lo_t2_b3 * lo_q)
        `POLE_PAIR(lxp1r, lxp1i, lo_p1_re, lo_p1_im, lo_h1_a1 * v1 + lo_h2_a1 * v2, lo_h1_b1 * v1 + lo_h2_b1 * v2)
        `POLE_PAIR(lxp2r, lxp2i, lo_p2_re, lo_p2_im, lo_h1_a2 * v1 + lo_h2_a2 * v2, lo_h1_b2 * v1 + lo_h2_b2 * v2)
        `POLE_PAIR(lxp3r, lxp3i, lo_p3_re, lo_p3_im, lo_h1_a3 * v1 + lo_h2_a3 * v2, lo_h1_b3 * v1 + lo_h2_b3 * v2)

        // the ports, blended
        I(rfin, vss) <+ (1 - g) * (y11_d * v1 + y12_d * v2 + t1_d * q
                                   + tau * ddt(y11_e * V(rfin, vss) + y12_e * V(rfout, vss))
                                   + V(s1p1r) + V(s1p2r) + V(s1p3r))
                        + g * (lo_y11_d * v1 + lo_y12_d * v2 + lo_t1_d * lo_q
                               + tau * ddt(lo_y11_e * V(rfin, vss) + lo_y12_e * V(rfout, vss))
                               + V(l1p1r) + V(l1p2r) + V(l1p3r));
        I(rfout, vss) <+ (1 - g) * (y21_d * v1 + y22_d * v2 + t2_d * q
                                    + tau * ddt(y21_e * V(rfin, vss) + y22_e * V(rfout, vss))
                                    + V(s2p1r) + V(s2p2r) + V(s2p3r))
                         + g * (lo_y21_d * v1 + lo_y22_d * v2 + lo_t2_d * lo_q
                                + tau * ddt(lo_y21_e * V(rfin, vss) + lo_y22_e * V(rfout, vss))
                                + V(l2p1r) + V(l2p2r) + V(l2p3r));
        I(vbe) <+ V(vbe) - (h1_d * v1 + h2_d * v2
                            + V(sxp1r) + V(sxp2r) + V(sxp3r));
        I(lo_vbe) <+ V(lo_vbe) - (lo_h1_d * v1 + lo_h2_d * v2
                                  + V(lxp1r) + V(lxp2r) + V(lxp3r));
        I(rfout, vss) <+ white_noise((1 - g) * sn + g * lo_sn, "output");

        I(vdd, vss) <+ (1 - g) * idd + g * lo_idd;
        I(iref, vss) <+ V(iref, vss) * ((1 - g) / riref + g / lo_riref);
    end
endmodule
