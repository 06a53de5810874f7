// elkloop LNA two-port model

`include "constants.vams"
`include "disciplines.vams"

module elkloop_lna(in, out, vss);
  inout in, out, vss;
  electrical in, out, vss;
  electrical inner, drive, series, gate, core, core_rate, sense, feedback, n2;

  // N1 input branch, driven by the error voltage
  parameter real re = 70 from (0:inf);
  parameter real le = 1n from (0:inf);
  parameter real ce = 3p from (0:inf);

  // N1 gain and its pole pair
  parameter real a0 = 16 from (0:inf);
  parameter real f0 = 3.4e9 from (0:inf);
  parameter real q = 0.9 from (0:inf);

  // feedback factor, referred to the input
  parameter real beta0 = 0.13 from (0:inf);
  parameter real beta_zero = 1e15 from (0:inf);
  parameter real beta_pole = 1e15 from (0:inf);

  // impedance at sense, loops open
  parameter real rs = 17 from (0:inf);
  parameter real cs = 0.2p from [0:inf);

  // pin network and N2's output at the input
  parameter real rsh = 700 from (0:inf);
  parameter real csh = 1p from [0:inf);

  // N2 transconductance, zero from Ccomp
  parameter real gm0 = 3.3m from [0:inf);
  parameter real gm_zero = 1.9e9 from (0:inf);
  parameter real gm_pole = 3.0e9 from (0:inf);

  // series output resistance Rso
  parameter real rso = 10.7 from (0:inf);

  // second- and third-order terms at N1's output, in 1/V and 1/V^2
  parameter real c2 = 0;
  parameter real c3 = 0 from [0:inf);

  // second- and third-order terms of N2's transconductance, in 1/V and 1/V^2
  parameter real k2 = 0;
  parameter real k3 = 0;

  // input-referred noise densities, V/sqrt(Hz) and A/sqrt(Hz)
  parameter real vn = 0 from [0:inf);
  parameter real in_noise = 0 from [0:inf);

  real x, y, n2_drive;

  analog begin
    // input-referred noise
    I(in, vss) <+ white_noise(in_noise * in_noise, "in");
    V(in, inner) <+ white_noise(vn * vn, "vn");

    // pin network
    I(inner, vss) <+ V(inner, vss) / rsh + csh * ddt(V(inner, vss));

    // error voltage drives N1's input branch; its current is drawn from the input
    V(drive, vss) <+ V(inner, vss) - V(feedback, vss);
    I(drive, series) <+ V(drive, series) / re;
    V(series, gate) <+ le * ddt(I(series, gate));
    I(gate, vss) <+ ce * ddt(V(gate, vss));
    I(inner, vss) <+ V(drive, series) / re;

    // N1 gain: a0 / (1 + s / (q w0) + s^2 / w0^2) on the gate voltage
    I(core_rate, vss) <+ V(core_rate, vss) - ddt(V(core, vss)) / (`M_TWO_PI * f0);
    I(core, vss) <+ V(core, vss) + V(core_rate, vss) / q + ddt(V(core_rate, vss)) / (`M_TWO_PI * f0) - a0 * V(gate, vss);

    // second- and third-order terms on the open-circuit voltage at sense
    x = V(core, vss);
    y = x + c2 * x * x - c3 * x * x * x;
    I(sense, vss) <+ (V(sense, vss) - y) / rs + cs * ddt(V(sense, vss) - y);
    I(sense, out) <+ V(sense, out) / rso;

    // V-V loop: beta0 (1 + s / wz) / (1 + s / wp)
    I(feedback, vss) <+ V(feedback, vss) + ddt(V(feedback, vss)) / (`M_TWO_PI * beta_pole)
                   - beta0 * (V(sense, vss) + ddt(V(sense, vss)) / (`M_TWO_PI * beta_zero));

    // V-I loop: N2's drive is (1 + s / wz) / (1 + s / wp) times the sense voltage
    I(n2, vss) <+ V(n2, vss) + ddt(V(n2, vss)) / (`M_TWO_PI * gm_pole)
             - (V(sense, vss) + ddt(V(sense, vss)) / (`M_TWO_PI * gm_zero));

    // N2 draws gm0 times a polynomial of its drive from the input
    n2_drive = V(n2, vss);
    I(inner, vss) <+ gm0 * (n2_drive + k2 * n2_drive * n2_drive + k3 * n2_drive * n2_drive * n2_drive);
  end
endmodule
