// hacvar: the 24 GHz LNA macro as a behavioural two-port, for records too long for transistors.
// Its parameters come from the transistors at one corner (make model-check); none is a default to use.
//
// Port currents, with v1 = V(rfin, vss), v2 = V(rfout, vss) and s normalised to w0 = 2 pi f0:
//   I1 = Y11(s) v1 + Y12(s) v2                       input admittance and reverse term
//   I2 = i_f + c3 i_f^3 + Y22(s) v2,  i_f = Y21(s) v1   forward current on a cubic, output admittance
//   Yij(s) = dij + eij s + sum over pole pairs k of [aij_k phi_k(s) + bij_k psi_k(s)]
//   phi_k(s) = 1/(s - pk) + 1/(s - pk*),  psi_k(s) = j/(s - pk) - j/(s - pk*),  pk = pk_re + j pk_im
// The four entries share the two pole pairs (vector fitting of the full Y matrix over 20 to 28 GHz).
// The cubic sits on the forward short-circuit current, which follows Q1's base-emitter voltage across the
// input's series resonance where v1 does not; it also carries the output match's transfer, which the
// transistors' product passes only once, so the intercept holds best near f0, where c3 is set.
// Each port i holds two states (xr, xi) for each pair k, driven by the port voltages v1, v2:
//   tau dxr/dt =  pk_re xr + pk_im xi + 2 (ai1_k v1 + ai2_k v2)
//   tau dxi/dt = -pk_im xr + pk_re xi - 2 (bi1_k v1 + bi2_k v2),   tau = 1/w0,
// so that xr carries the pair's share of Ii: sum over j of (aij_k phi_k(s) + bij_k psi_k(s)) vj.
// Two more states per pair, driven by v1 with Y21's residues alone, carry i_f's share; node forward holds i_f.
// Noise: a white current at the output, sized so that NF at 24 GHz is the transistors' (source at 290 K).
// Supply: a constant current idd from vdd to vss; iref sees the reference leg as a resistor riref.
// Only ddt is used: OpenVAF compiles no cross, timer, transition, idtmod or absdelay correctly.
// Twelve states (one pair per driving voltage) gave wrong reactive terms at the ports in ngspice (notes).

`include "disciplines.vams"
`include "constants.vams"

module hacvar(rfin, rfout, vdd, vss, iref);
    inout rfin, rfout, vdd, vss, iref;
    electrical rfin, rfout, vdd, vss, iref;
    // states of port 1 (s1) and port 2 (s2), for pole pairs 1 and 2
    electrical s1p1r, s1p1i, s1p2r, s1p2i, s2p1r, s2p1i, s2p2r, s2p2i;
    // states of the forward current (sf) for pole pairs 1 and 2, and the current itself (A as V)
    electrical sfp1r, sfp1i, sfp2r, sfp2i, forward;

    parameter real f0 = 24e9 from (0:inf);          // Hz, the frequency that normalises s
    parameter real p1_re = -0.1 from (-inf:0);       // pole pair 1 (stable: real part below 0)
    parameter real p1_im = 0.8 from (0:inf);
    parameter real p2_re = -0.3 from (-inf:0);       // pole pair 2
    parameter real p2_im = 0.9 from (0:inf);
    // Y11, input admittance (S)
    parameter real y11_d = 0.02, y11_e = 0, y11_a1 = 0, y11_b1 = 0, y11_a2 = 0, y11_b2 = 0;
    // Y12, reverse term (S)
    parameter real y12_d = 0, y12_e = 0, y12_a1 = 0, y12_b1 = 0, y12_a2 = 0, y12_b2 = 0;
    // Y21, forward transconductance (S)
    parameter real y21_d = 0, y21_e = 0, y21_a1 = 0, y21_b1 = 0, y21_a2 = 0, y21_b2 = 0;
    // Y22, output admittance (S)
    parameter real y22_d = 0.02, y22_e = 0, y22_a1 = 0, y22_b1 = 0, y22_a2 = 0, y22_b2 = 0;
    parameter real c3 = 0;                           // 1/A^2, cubic of the forward current (compressive below 0)
    parameter real sn = 0 from [0:inf);              // A^2/Hz, white output noise current
    parameter real idd = 0 from [0:inf);             // A, supply current
    parameter real riref = 1e3 from (0:inf);         // ohm, the reference pin's operating point

    real tau, v1, v2;

    analog begin
        tau = 1 / (2 * `M_PI * f0);
        v1 = V(rfin, vss);
        v2 = V(rfout, vss);

        // port 1: pole pairs 1 and 2, driven by v1 (Y11) and v2 (Y12)
        I(s1p1r) <+ tau * ddt(V(s1p1r)) - (p1_re * V(s1p1r) + p1_im * V(s1p1i) + 2 * (y11_a1 * v1 + y12_a1 * v2));
        I(s1p1i) <+ tau * ddt(V(s1p1i)) - (-p1_im * V(s1p1r) + p1_re * V(s1p1i) - 2 * (y11_b1 * v1 + y12_b1 * v2));
        I(s1p2r) <+ tau * ddt(V(s1p2r)) - (p2_re * V(s1p2r) + p2_im * V(s1p2i) + 2 * (y11_a2 * v1 + y12_a2 * v2));
        I(s1p2i) <+ tau * ddt(V(s1p2i)) - (-p2_im * V(s1p2r) + p2_re * V(s1p2i) - 2 * (y11_b2 * v1 + y12_b2 * v2));
        // port 2: driven by v1 (Y21) and v2 (Y22)
        I(s2p1r) <+ tau * ddt(V(s2p1r)) - (p1_re * V(s2p1r) + p1_im * V(s2p1i) + 2 * (y21_a1 * v1 + y22_a1 * v2));
        I(s2p1i) <+ tau * ddt(V(s2p1i)) - (-p1_im * V(s2p1r) + p1_re * V(s2p1i) - 2 * (y21_b1 * v1 + y22_b1 * v2));
        I(s2p2r) <+ tau * ddt(V(s2p2r)) - (p2_re * V(s2p2r) + p2_im * V(s2p2i) + 2 * (y21_a2 * v1 + y22_a2 * v2));
        I(s2p2i) <+ tau * ddt(V(s2p2i)) - (-p2_im * V(s2p2r) + p2_re * V(s2p2i) - 2 * (y21_b2 * v1 + y22_b2 * v2));
        // forward current: driven by v1 (Y21)
        I(sfp1r) <+ tau * ddt(V(sfp1r)) - (p1_re * V(sfp1r) + p1_im * V(sfp1i) + 2 * y21_a1 * v1);
        I(sfp1i) <+ tau * ddt(V(sfp1i)) - (-p1_im * V(sfp1r) + p1_re * V(sfp1i) - 2 * y21_b1 * v1);
        I(sfp2r) <+ tau * ddt(V(sfp2r)) - (p2_re * V(sfp2r) + p2_im * V(sfp2i) + 2 * y21_a2 * v1);
        I(sfp2i) <+ tau * ddt(V(sfp2i)) - (-p2_im * V(sfp2r) + p2_re * V(sfp2i) - 2 * y21_b2 * v1);
        I(forward) <+ V(forward) - (y21_d * v1 + y21_e * tau * ddt(V(rfin, vss)) + V(sfp1r) + V(sfp2r));

        // I1 = Y11 v1 + Y12 v2
        I(rfin, vss) <+ y11_d * v1 + y11_e * tau * ddt(V(rfin, vss)) + y12_d * v2 + y12_e * tau * ddt(V(rfout, vss))
                      + V(s1p1r) + V(s1p2r);
        // I2 = Y21 v1 + Y22 v2, then the cubic of the forward current
        I(rfout, vss) <+ y21_d * v1 + y21_e * tau * ddt(V(rfin, vss)) + y22_d * v2 + y22_e * tau * ddt(V(rfout, vss))
                       + V(s2p1r) + V(s2p2r);
        I(rfout, vss) <+ c3 * V(forward) * V(forward) * V(forward);
        I(rfout, vss) <+ white_noise(sn, "output");

        I(vdd, vss) <+ idd;
        I(iref, vss) <+ V(iref, vss) / riref;
    end
endmodule
