// Ring oscillator, DCR and P-path, behavioural

`include "constants.vams"
`include "disciplines.vams"

// Fraction of a logic net that is high, smooth so Newton follows the bridges' ramps
`define HIGH(node) (0.5 * (1.0 + tanh((V(node, VSS) - 0.5 * V(VDD, VSS)) / logic_width)))
`define ON(node) (1.0 - `HIGH(node))

module ring(VDD, VSS, VDDI, OUT, PH, TEMP, RST,
            BANDB14, BANDB13, BANDB12, BANDB11, BANDB10, BANDB9, BANDB8, BANDB7,
            BANDB6, BANDB5, BANDB4, BANDB3, BANDB2, BANDB1, BANDB0,
            FINEB11, FINEB10, FINEB9, FINEB8, FINEB7, FINEB6,
            FINEB5, FINEB4, FINEB3, FINEB2, FINEB1, FINEB0,
            REPB11, REPB10, REPB9, REPB8,
            IPB5, IPB4, IPB3, IPB2, IPB1, IPB0,
            UPB, DN);

  inout VDD, VSS, VDDI, OUT, PH;
  input TEMP, RST;
  input BANDB14, BANDB13, BANDB12, BANDB11, BANDB10, BANDB9, BANDB8, BANDB7;
  input BANDB6, BANDB5, BANDB4, BANDB3, BANDB2, BANDB1, BANDB0;
  input FINEB11, FINEB10, FINEB9, FINEB8, FINEB7, FINEB6;
  input FINEB5, FINEB4, FINEB3, FINEB2, FINEB1, FINEB0;
  input REPB11, REPB10, REPB9, REPB8;
  input IPB5, IPB4, IPB3, IPB2, IPB1, IPB0;
  input UPB, DN;
  electrical VDD, VSS, VDDI, OUT, PH, TEMP, RST;
  electrical BANDB14, BANDB13, BANDB12, BANDB11, BANDB10, BANDB9, BANDB8, BANDB7;
  electrical BANDB6, BANDB5, BANDB4, BANDB3, BANDB2, BANDB1, BANDB0;
  electrical FINEB11, FINEB10, FINEB9, FINEB8, FINEB7, FINEB6;
  electrical FINEB5, FINEB4, FINEB3, FINEB2, FINEB1, FINEB0;
  electrical REPB11, REPB10, REPB9, REPB8;
  electrical IPB5, IPB4, IPB3, IPB2, IPB1, IPB0;
  electrical UPB, DN;
  electrical residual, up_spent, dn_spent;

  // supply and temperature of the fit
  parameter real vdd0 = 1.2 from (0:inf);
  parameter real temp0 = 27.0;

  // DCR conductances at vsd0 = VDD - VDDI, S
  parameter real vsd0 = 0.45 from (0:inf);
  parameter real g_base = 3.0e-3 from (0:inf);
  parameter real g_row1 = 0.3e-3 from [0:inf);
  parameter real g_row2 = 0.3e-3 from [0:inf);
  parameter real g_row3 = 0.3e-3 from [0:inf);
  parameter real g_row4 = 0.3e-3 from [0:inf);
  parameter real g_row5 = 0.3e-3 from [0:inf);
  parameter real g_row6 = 0.3e-3 from [0:inf);
  parameter real g_row7 = 0.3e-3 from [0:inf);
  parameter real g_row8 = 0.3e-3 from [0:inf);
  parameter real g_row9 = 0.3e-3 from [0:inf);
  parameter real g_row10 = 0.3e-3 from [0:inf);
  parameter real g_row11 = 0.3e-3 from [0:inf);
  parameter real g_row12 = 0.3e-3 from [0:inf);
  parameter real g_row13 = 0.3e-3 from [0:inf);
  parameter real g_row14 = 0.3e-3 from [0:inf);
  parameter real g_row15 = 0.3e-3 from [0:inf);
  parameter real g_fine0 = 0.1e-6 from [0:inf);
  parameter real g_fine1 = 0.2e-6 from [0:inf);
  parameter real g_fine2 = 0.4e-6 from [0:inf);
  parameter real g_fine3 = 0.8e-6 from [0:inf);
  parameter real g_fine4 = 1.6e-6 from [0:inf);
  parameter real g_fine5 = 3.2e-6 from [0:inf);
  parameter real g_fine6 = 6.4e-6 from [0:inf);
  parameter real g_fine7 = 12.8e-6 from [0:inf);
  parameter real g_fine8 = 25.6e-6 from [0:inf);
  parameter real g_fine9 = 51.2e-6 from [0:inf);
  parameter real g_fine10 = 102.4e-6 from [0:inf);
  parameter real g_fine11 = 204.8e-6 from [0:inf);

  // DCR current shape against vsd, gate drive and temperature
  parameter real dcr_k1 = 0.0;
  parameter real dcr_k2 = 0.0;
  parameter real dcr_vdd = 0.0;
  parameter real dcr_tc = 0.0;

  // ring load current about v0, A, A/V, A/V^2, A/V^3, fitted from v_low to v_high and
  // continued on its end slopes outside
  parameter real v0 = 0.75 from (0:inf);
  parameter real v_low = 0.4 from (0:inf);
  parameter real v_high = 1.0 from (0:inf);
  parameter real i_ring0 = 3.0e-3 from [0:inf);
  parameter real i_ring1 = 4.0e-3;
  parameter real i_ring2 = 0.0;
  parameter real i_ring3 = 0.0;

  // tuning curve about v0, Hz, Hz/V, Hz/V^2, Hz/V^3
  parameter real f0 = 400e6 from (0:inf);
  parameter real kvdd = 1.0e9;
  parameter real kvdd2 = 0.0;
  parameter real kvdd3 = 0.0;
  parameter real f_min = 1e6 from (0:inf);
  parameter real ring_tc = 0.0;

  // VDDI node capacitance, F
  parameter real c_vddi = 35e-12 from (0:inf);

  // P-path: the DAC's weighted code x, then the current sum of c_ij x^i (VDDI - v0)^j, A
  parameter real ip_w0 = 1.0;
  parameter real ip_w1 = 2.0;
  parameter real ip_w2 = 4.0;
  parameter real ip_w3 = 8.0;
  parameter real ip_w4 = 16.0;
  parameter real ip_w5 = 32.0;
  parameter real up_c10 = 40e-6;
  parameter real up_c11 = 0.0;
  parameter real up_c12 = 0.0;
  parameter real up_c20 = 0.0;
  parameter real up_c21 = 0.0;
  parameter real up_c22 = 0.0;
  parameter real up_c30 = 0.0;
  parameter real up_c31 = 0.0;
  parameter real up_c32 = 0.0;
  parameter real dn_c10 = 40e-6;
  parameter real dn_c11 = 0.0;
  parameter real dn_c12 = 0.0;
  parameter real dn_c20 = 0.0;
  parameter real dn_c21 = 0.0;
  parameter real dn_c22 = 0.0;
  parameter real dn_c30 = 0.0;
  parameter real dn_c31 = 0.0;
  parameter real dn_c32 = 0.0;

  // P-path switch-on boost: the current starts at (1 + a) times its DC value and falls back
  // with tau while the switch conducts; a is linear in the weighted code between kick_x1 and
  // kick_x2, and the boost recovers with the same tau while the switch is off
  parameter real kick_x1 = 8.0;
  parameter real kick_x2 = 32.0;
  parameter real up_kick1 = 0.0;
  parameter real up_kick2 = 0.0;
  parameter real up_kick_tau = 2e-9 from (0:inf);
  parameter real dn_kick1 = 0.0;
  parameter real dn_kick2 = 0.0;
  parameter real dn_kick_tau = 2e-9 from (0:inf);

  // ACSC residual: current at VDDI per siemens of code change in the DCR paths that the replica
  // copies (the rows and the upper replica_bits fine bits), A/S, and its two time constants
  parameter real res_gain = 0.0;
  parameter integer replica_bits = 4 from [0:12];
  parameter real tau_rst = 50e-9 from (0:inf);
  parameter real tau_res = 12e-6 from (0:inf);
  parameter real t_start = 1e-9 from (0:inf);

  // output clock edge sharpness and logic threshold width
  parameter real edge_gain = 8.0 from (0:inf);
  parameter real logic_width = 0.03 from (0:inf);

  real vdd, vddi, vsd, dv, dt, g_rows, g_upper, g_copied, g_code, shape, i_dcr, i_ring, freq, dc, beyond;
  real ip, up, down, reset, rate, up_on, dn_on, up_kick, dn_kick;

  analog begin
    vdd = V(VDD, VSS);
    vddi = V(VDDI, VSS);
    vsd = vdd - vddi;
    dc = vddi;
    if (dc < v_low)
      dc = v_low;
    if (dc > v_high)
      dc = v_high;
    dv = dc - v0;
    beyond = vddi - dc;
    dt = V(TEMP, VSS) - temp0;

    // add the conducting band rows and fine bits
    g_rows = g_row1 * `ON(BANDB0) + g_row2 * `ON(BANDB1) + g_row3 * `ON(BANDB2)
           + g_row4 * `ON(BANDB3) + g_row5 * `ON(BANDB4) + g_row6 * `ON(BANDB5)
           + g_row7 * `ON(BANDB6) + g_row8 * `ON(BANDB7) + g_row9 * `ON(BANDB8)
           + g_row10 * `ON(BANDB9) + g_row11 * `ON(BANDB10) + g_row12 * `ON(BANDB11)
           + g_row13 * `ON(BANDB12) + g_row14 * `ON(BANDB13) + g_row15 * `ON(BANDB14);
    g_upper = g_fine8 * `ON(REPB8) * (replica_bits >= 4) + g_fine9 * `ON(REPB9) * (replica_bits >= 3)
            + g_fine10 * `ON(REPB10) * (replica_bits >= 2) + g_fine11 * `ON(REPB11) * (replica_bits >= 1);
    g_copied = g_rows + g_upper;
    g_code = g_base + g_rows
           + g_fine0 * `ON(FINEB0) + g_fine1 * `ON(FINEB1) + g_fine2 * `ON(FINEB2)
           + g_fine3 * `ON(FINEB3) + g_fine4 * `ON(FINEB4) + g_fine5 * `ON(FINEB5)
           + g_fine6 * `ON(FINEB6) + g_fine7 * `ON(FINEB7) + g_fine8 * `ON(FINEB8)
           + g_fine9 * `ON(FINEB9) + g_fine10 * `ON(FINEB10) + g_fine11 * `ON(FINEB11);

    // DCR from VDD into VDDI
    shape = 1.0 + dcr_k1 * (vsd - vsd0) + dcr_k2 * (vsd - vsd0) * (vsd - vsd0);
    i_dcr = g_code * vsd * shape * (1.0 + dcr_vdd * (vdd - vdd0)) * (1.0 + dcr_tc * dt);
    I(VDD, VDDI) <+ i_dcr;

    // ring load and decap on VDDI
    i_ring = (i_ring0 + i_ring1 * dv + i_ring2 * dv * dv + i_ring3 * dv * dv * dv
              + (i_ring1 + 2.0 * i_ring2 * dv + 3.0 * i_ring3 * dv * dv) * beyond)
           * (1.0 + ring_tc * dt);
    I(VDDI, VSS) <+ i_ring;
    I(VDDI, VSS) <+ c_vddi * ddt(V(VDDI, VSS));

    // inject while UP is high, sink while DN is high
    ip = ip_w0 * `ON(IPB0) + ip_w1 * `ON(IPB1) + ip_w2 * `ON(IPB2) + ip_w3 * `ON(IPB3)
       + ip_w4 * `ON(IPB4) + ip_w5 * `ON(IPB5);
    up = ip * (up_c10 + up_c11 * dv + up_c12 * dv * dv)
       + ip * ip * (up_c20 + up_c21 * dv + up_c22 * dv * dv)
       + ip * ip * ip * (up_c30 + up_c31 * dv + up_c32 * dv * dv);
    down = ip * (dn_c10 + dn_c11 * dv + dn_c12 * dv * dv)
         + ip * ip * (dn_c20 + dn_c21 * dv + dn_c22 * dv * dv)
         + ip * ip * ip * (dn_c30 + dn_c31 * dv + dn_c32 * dv * dv);

    // Spend each switch's boost while it conducts and restore it while it is off; the nodes
    // hold the spent share, so they start from uic at zero with the boost whole.
    up_on = `ON(UPB);
    dn_on = `HIGH(DN);
    I(up_spent, VSS) <+ 1e-9 * (ddt(V(up_spent, VSS))
                                - (up_on * (1.0 - V(up_spent, VSS)) - (1.0 - up_on) * V(up_spent, VSS)) / up_kick_tau);
    I(dn_spent, VSS) <+ 1e-9 * (ddt(V(dn_spent, VSS))
                                - (dn_on * (1.0 - V(dn_spent, VSS)) - (1.0 - dn_on) * V(dn_spent, VSS)) / dn_kick_tau);
    up_kick = up_kick1 + (up_kick2 - up_kick1) * (ip - kick_x1) / (kick_x2 - kick_x1);
    dn_kick = dn_kick1 + (dn_kick2 - dn_kick1) * (ip - kick_x1) / (kick_x2 - kick_x1);
    if (up_kick < 0.0)
      up_kick = 0.0;
    if (dn_kick < 0.0)
      dn_kick = 0.0;
    I(VDD, VDDI) <+ up_on * up * (1.0 + up_kick * (1.0 - V(up_spent, VSS)));
    I(VDDI, VSS) <+ dn_on * down * (1.0 + dn_kick * (1.0 - V(dn_spent, VSS)));

    // ACSC residual in mA on its own node: a step of the copied conductance leaves res_gain
    // times it on C_H, which the reset clears within tau_rst and the compensation loop within
    // tau_res. The node starts from uic at zero, so it is held there while the code pins come up.
    reset = `HIGH(RST);
    rate = reset / tau_rst + (1.0 - reset) / tau_res;
    if ($abstime < t_start)
      rate = 1.0 / 1e-12;
    I(residual, VSS) <+ 1e-9 * (ddt(V(residual, VSS)) + rate * V(residual, VSS)
                                + 1e3 * res_gain * ddt(g_copied));
    I(VDDI, VSS) <+ -(1.0 - reset) * 1e-3 * V(residual, VSS);

    // Integrate phase in cycles on PH, a pin so a deck can set its .ic and read it. It has no DC
    // solution, so start with uic; the 1 nF scale keeps the branch current near an ampere.
    freq = (f0 + kvdd * dv + kvdd2 * dv * dv + kvdd3 * dv * dv * dv
            + (kvdd + 2.0 * kvdd2 * dv + 3.0 * kvdd3 * dv * dv) * beyond) * (1.0 + ring_tc * dt);
    if (freq < f_min)
      freq = f_min;
    I(PH, VSS) <+ 1e-9 * (ddt(V(PH, VSS)) - freq);

    // make the clock from the phase, rising at whole cycles
    V(OUT, VSS) <+ 0.5 * vdd * (1.0 + tanh(edge_gain * sin(`M_TWO_PI * V(PH, VSS))));
  end

endmodule
