// KOTIA behavioural model: the 20 kOhm differential transimpedance front end seen from its ports.
//
//   u(t)   = Zt_d * i + k2 * i^2                       midband DC transfer, with i the photocurrent
//   y(s)   = u(s) * (r_lf + s tau_d) / (1 + s tau_d)   the feedback gate's low-frequency doublet
//   z(s)   = y(s) * wn^2 / (s^2 + s wn/q + wn^2)      the closed-loop pole pair of the core
//   w(s)   = z(s) / (1 + s/wo)                         the output stage's pole
//   outp - outn = voff + polarity * w / (1 + (w/vsw)^6)^(1/6)  swing limit: a smooth clip at vsw_l for light
//                and at vsw_d the other way, which bends the gain by 1e-5 at a fifth of it; outp + outn = 2 vcm
//
// Zt_d is the dark midband transimpedance through the output stage and k2 bends it to Zt_l at the
// working photocurrent i_lit. The doublet ratio r_lf and the pole pair (wn, q) move linearly with the
// mean photocurrent i_dc between their dark and lit fits, as the feedback MOSFET's Vds does.
// The photocurrent is the current drawn out of iin, held at vin0 through rin: the fit already holds the
// 0.5 pF photodiode, so drive iin with the photocurrent alone.
// Noise, input-referred at iin: S_i(f) = s_w + s_w * f_c / f + s_f2 * f^2 (A^2/Hz), the last term as a
// voltage noise across c_n (s_f2 = (2 pi c_n)^2 s_e). ngspice's OSDI noise is silent in transient.
// Continuous time only (OpenVAF): no cross, timer, transition, idtmod or absdelay.
`include "constants.vams"
`include "disciplines.vams"

module kotia_model(iin, outp, outn, vss);
  inout iin, outp, outn, vss;
  electrical iin, outp, outn, vss;
  electrical nu, nl, nd, ny, n1, n2, no, ne;

  parameter real vin0 = 0.6;                // input DC level, V (core block's operating point)
  parameter real rin = 1.0 from (0:inf);     // virtual-ground resistance of the input, Ohm
  parameter real zt_d = 20e3 from (0:inf);   // dark midband (1 MHz) transimpedance, Ohm
  parameter real zt_l = 20e3 from (0:inf);   // the same at i_lit
  parameter real i_lit = 5e-6 from (0:inf);  // working photocurrent of the lit fit, A
  parameter real r_lf_d = 1.0 from (0:inf);  // dark low-frequency over midband transimpedance
  parameter real r_lf_l = 1.0 from (0:inf);  // the same at i_lit
  parameter real tau_d = 1e-6 from (0:inf);  // doublet time constant, s
  parameter real fn_d = 200e6 from (0:inf);  // dark natural frequency of the pole pair, Hz
  parameter real fn_l = 200e6 from (0:inf);  // the same at i_lit
  parameter real q_d = 0.6 from (0:inf);     // dark quality factor of the pole pair
  parameter real q_l = 0.6 from (0:inf);     // the same at i_lit
  parameter real fo = 600e6 from (0:inf);    // output stage's pole, Hz
  parameter real tau_dc = 1e-6 from (0:inf); // averaging time of the mean photocurrent, s
  parameter real polarity = 1.0;             // sign of outp - outn for light
  parameter real vcm = 0.9;                  // output common-mode level, V
  parameter real voff = 0;                   // dark differential output offset, V
  parameter real vsw_l = 0.5 from (0:inf);   // differential swing from the offset with light, V
  parameter real vsw_d = 0.2 from (0:inf);   // the same the other way, V
  parameter real rout = 1.0 from (0:inf);    // output resistance, Ohm
  parameter real s_w = 1e-24 from [0:inf);   // white input noise current density, A^2/Hz
  parameter real f_c = 0 from [0:inf);       // its 1/f corner, Hz
  parameter real s_f2 = 0 from [0:inf);      // rising term, A^2/Hz per Hz^2
  parameter real c_n = 1e-12 from (0:inf);   // capacitance that the rising term's voltage noise sees, F

  real i_ph, k2, share, r_lf, wn, q, wo, vsw, vd;

  analog begin
    // The photocurrent: current drawn out of iin below vin0.
    i_ph = (vin0 - V(iin, vss)) / rin;
    I(iin, vss) <+ (V(iin, vss) - vin0) / rin;
    k2 = (zt_l - zt_d) / (2 * i_lit);

    // Mean photocurrent, in volts of the dark midband transimpedance, on node nd.
    I(nd) <+ V(nd) - zt_d * i_ph + tau_dc * ddt(V(nd));
    share = V(nd) / (zt_d * i_lit);
    r_lf = r_lf_d + (r_lf_l - r_lf_d) * share;
    wn = `M_TWO_PI * (fn_d + (fn_l - fn_d) * share);
    q = q_d + (q_l - q_d) * share;
    wo = `M_TWO_PI * fo;

    // Midband transfer with the input noise current (node ne carries the rising term's voltage noise).
    V(ne) <+ white_noise(s_f2 / (`M_TWO_PI * `M_TWO_PI * c_n * c_n), "rising");
    V(nu) <+ zt_d * i_ph + k2 * i_ph * i_ph + zt_d * c_n * ddt(V(ne))
             + white_noise(zt_d * zt_d * s_w, "white")
             + flicker_noise(zt_d * zt_d * s_w * f_c, 1.0, "flicker");

    // Doublet: y = u + (r_lf - 1) * lowpass(u, tau_d).
    I(nl) <+ V(nl) - V(nu) + tau_d * ddt(V(nl));
    V(ny) <+ V(nu) + (r_lf - 1) * V(nl);

    // Pole pair: dV1/dt = wn V2, dV2/dt = wn (y - V1 - V2/q).
    I(n1) <+ ddt(V(n1)) - wn * V(n2);
    I(n2) <+ ddt(V(n2)) - wn * (V(ny) - V(n1) - V(n2) / q);

    // Output stage's pole and the swing limit.
    I(no) <+ V(no) - V(n1) + ddt(V(no)) / wo;
    vsw = V(no) > 0 ? vsw_l : vsw_d;
    vd = voff + polarity * V(no) / pow(1 + pow(V(no) * V(no) / (vsw * vsw), 3), 1.0 / 6);
    I(outp, vss) <+ (V(outp, vss) - vcm - vd / 2) / rout;
    I(outn, vss) <+ (V(outn, vss) - vcm + vd / 2) / rout;
  end
endmodule
