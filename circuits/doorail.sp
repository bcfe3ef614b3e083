* doorail top level
.subckt doorail VDD VSS REF CLK_OUT REFCLK DIVCLK BB BANDB14 BANDB13 BANDB12 BANDB11 BANDB10 BANDB9 BANDB8 BANDB7 BANDB6 BANDB5 BANDB4 BANDB3 BANDB2 BANDB1 BANDB0 FINEB11 FINEB10 FINEB9 FINEB8 FINEB7 FINEB6 FINEB5 FINEB4 FINEB3 FINEB2 FINEB1 FINEB0 REPB11 REPB10 REPB9 REPB8 IPB5 IPB4 IPB3 IPB2 IPB1 IPB0
+ RSTB DIVP2 DIVP1 DIVP0 ACSC_RST ACSC_EN DCC_EN CLK_EN BIAS_EN

* reference buffer
Xrefbuf ref_i REF VDD VSS sg13g2_buf_2 $ squares the reference edge for the PFD
Xrefclk REFCLK ref_i VDD VSS sg13g2_buf_2 $ the logic's clock, kept off the PFD input

* bias
Xbias VDD VSS bias_en_i ib_acsc ib_pp ib_dcc bias

* oscillator cell
Xdco VDD VSS vddi vrddi ring_p0 ring_p1 ring_p2 ring_p3 ring_n0 ring_n1 ring_n2 ring_n3 bandb14_i bandb13_i bandb12_i bandb11_i bandb10_i bandb9_i bandb8_i bandb7_i bandb6_i bandb5_i bandb4_i bandb3_i bandb2_i bandb1_i bandb0_i
+ fineb11_i fineb10_i fineb9_i fineb8_i fineb7_i fineb6_i fineb5_i fineb4_i fineb3_i fineb2_i fineb1_i fineb0_i repb11_i repb10_i repb9_i repb8_i ipb5_i ipb4_i ipb3_i ipb2_i ipb1_i ipb0_i upb dn vctrl ib_pp dco
Xacsc VDD VSS vddi vrddi vctrl ib_acsc acsc_en_i acsc_rst_i acsc
Xlvl VDD VSS vddi ring_p0 ring_n0 ck lvlshift

* divider and detector
Xdiv VDD VSS ck divp0_i divp1_i divp2_i rstb_i div divider
Xpfd VDD VSS ref_i div rstb_i up upb dn dnb bb_i pfd
Xdivclk DIVCLK div VDD VSS sg13g2_buf_1 $ the logic's edge counter input
Xbb BB bb_i VDD VSS sg13g2_buf_1

* duty-cycle corrector
Xdcc VDD VSS ck dcc_en_i clk_en_i ib_dcc CLK_OUT dcc

* code buffers
* Each logic output reaches its block through a kit buffer, as the placed logic will drive it.
Xbband14 bandb14_i BANDB14 VDD VSS sg13g2_buf_1
Xbband13 bandb13_i BANDB13 VDD VSS sg13g2_buf_1
Xbband12 bandb12_i BANDB12 VDD VSS sg13g2_buf_1
Xbband11 bandb11_i BANDB11 VDD VSS sg13g2_buf_1
Xbband10 bandb10_i BANDB10 VDD VSS sg13g2_buf_1
Xbband9 bandb9_i BANDB9 VDD VSS sg13g2_buf_1
Xbband8 bandb8_i BANDB8 VDD VSS sg13g2_buf_1
Xbband7 bandb7_i BANDB7 VDD VSS sg13g2_buf_1
Xbband6 bandb6_i BANDB6 VDD VSS sg13g2_buf_1
Xbband5 bandb5_i BANDB5 VDD VSS sg13g2_buf_1
Xbband4 bandb4_i BANDB4 VDD VSS sg13g2_buf_1
Xbband3 bandb3_i BANDB3 VDD VSS sg13g2_buf_1
Xbband2 bandb2_i BANDB2 VDD VSS sg13g2_buf_1
Xbband1 bandb1_i BANDB1 VDD VSS sg13g2_buf_1
Xbband0 bandb0_i BANDB0 VDD VSS sg13g2_buf_1
Xbfine11 fineb11_i FINEB11 VDD VSS sg13g2_buf_1
Xbfine10 fineb10_i FINEB10 VDD VSS sg13g2_buf_1
Xbfine9 fineb9_i FINEB9 VDD VSS sg13g2_buf_1
Xbfine8 fineb8_i FINEB8 VDD VSS sg13g2_buf_1
Xbfine7 fineb7_i FINEB7 VDD VSS sg13g2_buf_1
Xbfine6 fineb6_i FINEB6 VDD VSS sg13g2_buf_1
Xbfine5 fineb5_i FINEB5 VDD VSS sg13g2_buf_1
Xbfine4 fineb4_i FINEB4 VDD VSS sg13g2_buf_1
Xbfine3 fineb3_i FINEB3 VDD VSS sg13g2_buf_1
Xbfine2 fineb2_i FINEB2 VDD VSS sg13g2_buf_1
Xbfine1 fineb1_i FINEB1 VDD VSS sg13g2_buf_1
Xbfine0 fineb0_i FINEB0 VDD VSS sg13g2_buf_1
Xbrep11 repb11_i REPB11 VDD VSS sg13g2_buf_1
Xbrep10 repb10_i REPB10 VDD VSS sg13g2_buf_1
Xbrep9 repb9_i REPB9 VDD VSS sg13g2_buf_1
Xbrep8 repb8_i REPB8 VDD VSS sg13g2_buf_1
Xbip5 ipb5_i IPB5 VDD VSS sg13g2_buf_1
Xbip4 ipb4_i IPB4 VDD VSS sg13g2_buf_1
Xbip3 ipb3_i IPB3 VDD VSS sg13g2_buf_1
Xbip2 ipb2_i IPB2 VDD VSS sg13g2_buf_1
Xbip1 ipb1_i IPB1 VDD VSS sg13g2_buf_1
Xbip0 ipb0_i IPB0 VDD VSS sg13g2_buf_1
Xbrstb rstb_i RSTB VDD VSS sg13g2_buf_1
Xbdivp2 divp2_i DIVP2 VDD VSS sg13g2_buf_1
Xbdivp1 divp1_i DIVP1 VDD VSS sg13g2_buf_1
Xbdivp0 divp0_i DIVP0 VDD VSS sg13g2_buf_1
Xbacscrst acsc_rst_i ACSC_RST VDD VSS sg13g2_buf_1
Xbacscen acsc_en_i ACSC_EN VDD VSS sg13g2_buf_1
Xbdccen dcc_en_i DCC_EN VDD VSS sg13g2_buf_1
Xbclken clk_en_i CLK_EN VDD VSS sg13g2_buf_1
Xbbiasen bias_en_i BIAS_EN VDD VSS sg13g2_buf_1

* wire loads
XCWck ck VSS cparasitic c=10f $ level shifter to divider and corrector
XCWdiv div VSS cparasitic c=5f
XCWref ref_i VSS cparasitic c=5f
XCWupb upb VSS cparasitic c=10f $ detector to the P-path switches
XCWdn dn VSS cparasitic c=10f
.ends doorail
