// elkloop LNA two-port model

`include "constants.vams"
`include "disciplines.vams"

module elkloop_lna(in, out, vss);
  inout in, out, vss;
  electrical in, out, vss;
  electrical inner, drive, series, gate, core, core_rate, sense, feedback, n2, stage, blocked, mid;
  electrical replica, replica_stage, replica_blocked, replica_mid, replica_out;
  branch (replica, vss) replica_drive;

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

  // series output resistance in high gain, Rso with the step's series switch
  parameter real rso = 10.7 from (0:inf);

  // mode of the output step: 0 high gain, 1 low gain
  parameter integer gain_low = 0 from [0:1];

  // low gain: Rso alone, then Cblk, the lossy capacitance of the mid node, Rser with
  // the off capacitance across it, and the shunt arm at the pin
  parameter real rso_alone = 6.6 from (0:inf);
  parameter real step_cblk = 58p from (0:inf);
  parameter real step_cmid = 0.18p from [0:inf);
  parameter real step_rmid = 75 from (0:inf);
  parameter real step_rser = 36 from (0:inf);
  parameter real step_cser = 25f from [0:inf);
  parameter real step_rsh = 18 from (0:inf);
  parameter real step_csh = 0.22p from [0:inf);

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

    // Output network. High gain collapses the step's nodes onto the pin and keeps rso alone.
    if (gain_low) begin
      I(sense, stage) <+ V(sense, stage) / rso_alone;
      I(stage, blocked) <+ step_cblk * ddt(V(stage, blocked));
      I(blocked, mid) <+ V(blocked, mid) / step_rmid;
      I(blocked, mid) <+ white_noise(4 * `P_K * $temperature / step_rmid, "rmid");
      I(mid, vss) <+ step_cmid * ddt(V(mid, vss));
      I(blocked, out) <+ V(blocked, out) / step_rser + step_cser * ddt(V(blocked, out));
      I(blocked, out) <+ white_noise(4 * `P_K * $temperature / step_rser, "rser");
      I(out, vss) <+ V(out, vss) / step_rsh + step_csh * ddt(V(out, vss));
      I(out, vss) <+ white_noise(4 * `P_K * $temperature / step_rsh, "rsh");

      // The low-gain blocks already load sense with the network through an open out, so a
      // noiseless replica with its end open returns that current to sense.
      V(replica_drive) <+ V(sense, vss);
      I(replica, replica_stage) <+ V(replica, replica_stage) / rso_alone;
      I(replica_stage, replica_blocked) <+ step_cblk * ddt(V(replica_stage, replica_blocked));
      I(replica_blocked, replica_mid) <+ V(replica_blocked, replica_mid) / step_rmid;
      I(replica_mid, vss) <+ step_cmid * ddt(V(replica_mid, vss));
      I(replica_blocked, replica_out) <+ V(replica_blocked, replica_out) / step_rser
                                       + step_cser * ddt(V(replica_blocked, replica_out));
      I(replica_out, vss) <+ V(replica_out, vss) / step_rsh + step_csh * ddt(V(replica_out, vss));
      I(sense, vss) <+ I(replica_drive);
    end else begin
      I(sense, stage) <+ V(sense, stage) / rso;
      V(stage, out) <+ 0;
      V(blocked, out) <+ 0;
      V(mid, out) <+ 0;
      V(replica_drive) <+ 0;
      V(replica_stage, vss) <+ 0;
      V(replica_blocked, vss) <+ 0;
      V(replica_mid, vss) <+ 0;
      V(replica_out, vss) <+ 0;
    end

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
