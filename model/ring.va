// Ring oscillator and DCR, behavioural

`include "constants.vams"
`include "disciplines.vams"

// Fraction of a logic net that is high, smooth so Newton follows the bridges' ramps
`define HIGH(node) (0.5 * (1.0 + tanh((V(node, VSS) - 0.5 * V(VDD, VSS)) / logic_width)))

module ring(VDD, VSS, VDDI, OUT, PH,
            BANDB14, BANDB13, BANDB12, BANDB11, BANDB10, BANDB9, BANDB8, BANDB7,
            BANDB6, BANDB5, BANDB4, BANDB3, BANDB2, BANDB1, BANDB0,
            FINEB9, FINEB8, FINEB7, FINEB6, FINEB5, FINEB4, FINEB3, FINEB2, FINEB1, FINEB0,
            IPB5, IPB4, IPB3, IPB2, IPB1, IPB0,
            UPB, DN);

  inout VDD, VSS, VDDI, OUT, PH;
  input BANDB14, BANDB13, BANDB12, BANDB11, BANDB10, BANDB9, BANDB8, BANDB7;
  input BANDB6, BANDB5, BANDB4, BANDB3, BANDB2, BANDB1, BANDB0;
  input FINEB9, FINEB8, FINEB7, FINEB6, FINEB5, FINEB4, FINEB3, FINEB2, FINEB1, FINEB0;
  input IPB5, IPB4, IPB3, IPB2, IPB1, IPB0;
  input UPB, DN;
  electrical VDD, VSS, VDDI, OUT, PH;
  electrical BANDB14, BANDB13, BANDB12, BANDB11, BANDB10, BANDB9, BANDB8, BANDB7;
  electrical BANDB6, BANDB5, BANDB4, BANDB3, BANDB2, BANDB1, BANDB0;
  electrical FINEB9, FINEB8, FINEB7, FINEB6, FINEB5, FINEB4, FINEB3, FINEB2, FINEB1, FINEB0;
  electrical IPB5, IPB4, IPB3, IPB2, IPB1, IPB0;
  electrical UPB, DN;

  // DCR base row and band rows, S
  parameter real g_base  = 3.0e-3 from (0:inf);
  parameter real g_row1  = 0.3e-3 from [0:inf);
  parameter real g_row2  = 0.3e-3 from [0:inf);
  parameter real g_row3  = 0.3e-3 from [0:inf);
  parameter real g_row4  = 0.3e-3 from [0:inf);
  parameter real g_row5  = 0.3e-3 from [0:inf);
  parameter real g_row6  = 0.3e-3 from [0:inf);
  parameter real g_row7  = 0.3e-3 from [0:inf);
  parameter real g_row8  = 0.3e-3 from [0:inf);
  parameter real g_row9  = 0.3e-3 from [0:inf);
  parameter real g_row10 = 0.3e-3 from [0:inf);
  parameter real g_row11 = 0.3e-3 from [0:inf);
  parameter real g_row12 = 0.3e-3 from [0:inf);
  parameter real g_row13 = 0.3e-3 from [0:inf);
  parameter real g_row14 = 0.3e-3 from [0:inf);
  parameter real g_row15 = 0.3e-3 from [0:inf);

  // fine LSB in each band, S
  parameter real g_fine0  = 0.4e-6 from [0:inf);
  parameter real g_fine1  = 0.4e-6 from [0:inf);
  parameter real g_fine2  = 0.4e-6 from [0:inf);
  parameter real g_fine3  = 0.4e-6 from [0:inf);
  parameter real g_fine4  = 0.4e-6 from [0:inf);
  parameter real g_fine5  = 0.4e-6 from [0:inf);
  parameter real g_fine6  = 0.4e-6 from [0:inf);
  parameter real g_fine7  = 0.4e-6 from [0:inf);
  parameter real g_fine8  = 0.4e-6 from [0:inf);
  parameter real g_fine9  = 0.4e-6 from [0:inf);
  parameter real g_fine10 = 0.4e-6 from [0:inf);
  parameter real g_fine11 = 0.4e-6 from [0:inf);
  parameter real g_fine12 = 0.4e-6 from [0:inf);
  parameter real g_fine13 = 0.4e-6 from [0:inf);
  parameter real g_fine14 = 0.4e-6 from [0:inf);
  parameter real g_fine15 = 0.4e-6 from [0:inf);

  // ring as a load on VDDI: current at v0 and incremental resistance
  parameter real i_ring0 = 2.0e-3 from [0:inf);
  parameter real r_ring  = 230.0 from (0:inf);

  // VDDI node capacitance, F
  parameter real c_vddi = 35e-12 from (0:inf);

  // tuning curve f(VDDI) about v0, Hz
  parameter real v0    = 0.7;
  parameter real f0    = 400e6 from (0:inf);
  parameter real kvdd  = 1.06e9;
  parameter real kvdd2 = 0.0;
  parameter real kvdd3 = 0.0;
  parameter real f_min = 1e6 from (0:inf);

  // P-path unit current, A
  parameter real i_unit = 50e-6 from [0:inf);

  // output clock edge sharpness and logic threshold width
  parameter real edge_gain   = 8.0 from (0:inf);
  parameter real logic_width = 0.03 from (0:inf);

  real rows, band, fine, ip, g_fine, g_dcr, dv, freq, i_p, up, down;

  analog begin

    // add the conducting rows (active-low thermometer)
    rows = g_row1  * (1.0 - `HIGH(BANDB0))  + g_row2  * (1.0 - `HIGH(BANDB1))
         + g_row3  * (1.0 - `HIGH(BANDB2))  + g_row4  * (1.0 - `HIGH(BANDB3))
         + g_row5  * (1.0 - `HIGH(BANDB4))  + g_row6  * (1.0 - `HIGH(BANDB5))
         + g_row7  * (1.0 - `HIGH(BANDB6))  + g_row8  * (1.0 - `HIGH(BANDB7))
         + g_row9  * (1.0 - `HIGH(BANDB8))  + g_row10 * (1.0 - `HIGH(BANDB9))
         + g_row11 * (1.0 - `HIGH(BANDB10)) + g_row12 * (1.0 - `HIGH(BANDB11))
         + g_row13 * (1.0 - `HIGH(BANDB12)) + g_row14 * (1.0 - `HIGH(BANDB13))
         + g_row15 * (1.0 - `HIGH(BANDB14));
    band = 15.0 - (`HIGH(BANDB0) + `HIGH(BANDB1) + `HIGH(BANDB2) + `HIGH(BANDB3)
         + `HIGH(BANDB4) + `HIGH(BANDB5) + `HIGH(BANDB6) + `HIGH(BANDB7)
         + `HIGH(BANDB8) + `HIGH(BANDB9) + `HIGH(BANDB10) + `HIGH(BANDB11)
         + `HIGH(BANDB12) + `HIGH(BANDB13) + `HIGH(BANDB14));

    // pick the fine unit of the band
    if (band < 0.5)       g_fine = g_fine0;
    else if (band < 1.5)  g_fine = g_fine1;
    else if (band < 2.5)  g_fine = g_fine2;
    else if (band < 3.5)  g_fine = g_fine3;
    else if (band < 4.5)  g_fine = g_fine4;
    else if (band < 5.5)  g_fine = g_fine5;
    else if (band < 6.5)  g_fine = g_fine6;
    else if (band < 7.5)  g_fine = g_fine7;
    else if (band < 8.5)  g_fine = g_fine8;
    else if (band < 9.5)  g_fine = g_fine9;
    else if (band < 10.5) g_fine = g_fine10;
    else if (band < 11.5) g_fine = g_fine11;
    else if (band < 12.5) g_fine = g_fine12;
    else if (band < 13.5) g_fine = g_fine13;
    else if (band < 14.5) g_fine = g_fine14;
    else                  g_fine = g_fine15;

    // decode the fine and P-path codes (active low, binary)
    fine = 512.0 * (1.0 - `HIGH(FINEB9)) + 256.0 * (1.0 - `HIGH(FINEB8))
         + 128.0 * (1.0 - `HIGH(FINEB7)) + 64.0 * (1.0 - `HIGH(FINEB6))
         + 32.0 * (1.0 - `HIGH(FINEB5)) + 16.0 * (1.0 - `HIGH(FINEB4))
         + 8.0 * (1.0 - `HIGH(FINEB3)) + 4.0 * (1.0 - `HIGH(FINEB2))
         + 2.0 * (1.0 - `HIGH(FINEB1)) + 1.0 * (1.0 - `HIGH(FINEB0));
    ip = 32.0 * (1.0 - `HIGH(IPB5)) + 16.0 * (1.0 - `HIGH(IPB4)) + 8.0 * (1.0 - `HIGH(IPB3))
       + 4.0 * (1.0 - `HIGH(IPB2)) + 2.0 * (1.0 - `HIGH(IPB1)) + 1.0 * (1.0 - `HIGH(IPB0));

    // DCR from VDD, ring load and decap on VDDI
    g_dcr = g_base + rows + g_fine * fine;
    dv = V(VDDI, VSS) - v0;
    I(VDD, VDDI) <+ g_dcr * V(VDD, VDDI);
    I(VDDI, VSS) <+ i_ring0 + dv / r_ring;
    I(VDDI, VSS) <+ c_vddi * ddt(V(VDDI, VSS));

    // inject while UP is high, sink while DN is high
    i_p = ip * i_unit;
    up = 1.0 - `HIGH(UPB);
    down = `HIGH(DN);
    I(VDD, VDDI) <+ i_p * up;
    I(VDDI, VSS) <+ i_p * down;

    // Integrate phase in cycles on PH, a pin so a deck can set its .ic. It has no DC solution,
    // so start with uic; the 1 nF scale keeps the branch current near an ampere.
    freq = f0 + kvdd * dv + kvdd2 * dv * dv + kvdd3 * dv * dv * dv;
    if (freq < f_min) freq = f_min;
    I(PH, VSS) <+ 1e-9 * (ddt(V(PH, VSS)) - freq);

    // make the clock from the phase, rising at whole cycles
    V(OUT, VSS) <+ 0.5 * V(VDD, VSS) * (1.0 + tanh(edge_gain * sin(`M_TWO_PI * V(PH, VSS))));

  end

endmodule
