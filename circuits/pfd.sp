* Phase-frequency detector
.subckt pfd VDD VSS REF DIV RSTB UP UPB DN DNB BB

* Stretch each clock's high time past the reset. A kit flip-flop resets through its
* master while the clock is high and through its slave once the clock is low, so a DIV
* falling during the reset moved DN's falling edge by 30 ps at ss.
XREFDELAY1 ref_late1 REF VDD VSS sg13g2_dlygate4sd3_1 $ 0.5 ns at ss
XREFDELAY2 ref_late2 ref_late1 VDD VSS sg13g2_dlygate4sd3_1
XREFSTRETCH ref_clock REF ref_late2 VDD VSS sg13g2_or2_1 $ rising edge from REF alone
XDIVDELAY1 div_late1 DIV VDD VSS sg13g2_dlygate4sd3_1
XDIVDELAY2 div_late2 div_late1 VDD VSS sg13g2_dlygate4sd3_1
XDIVSTRETCH div_clock DIV div_late2 VDD VSS sg13g2_or2_1

* phase flip-flops
XREFFLOP up_q up_qb ref_clock VDD clear VDD VSS sg13g2_dfrbp_1
XDIVFLOP dn_q dn_qb div_clock VDD clear VDD VSS sg13g2_dfrbp_1

* Feed the reset and the bang-bang sample from internal copies of UP and DN, so the
* outputs' loads move neither the reset nor the BB threshold.
XUPCOPY up_copy up_q VDD VSS sg13g2_buf_2
XDNCOPY dn_copy dn_q VDD VSS sg13g2_buf_2

* reset path
XCOINCIDE both up_copy dn_copy VDD VSS sg13g2_and2_1
XRESETDELAY1 both_mid both VDD VSS sg13g2_dlygate4sd1_1 $ two cells: 172 ps at ff, so no dead zone
XRESETDELAY2 both_late both_mid VDD VSS sg13g2_dlygate4sd1_1
XCLEAR clear both_late RSTB VDD VSS sg13g2_nor2b_1 $ clear = RSTB and not both_late

* Drive the outputs with inv_2 and inv_8 pairs. Their rise and fall asymmetry stretches
* an active-low pulse as much as it shrinks an active-high one, so UPB and DN keep equal
* widths (buf_4 left UPB 40 ps wider at tt). Q_N runs one inverter ahead of Q, so UPB
* and DNB take one more kit buffer to fall when DN and UP rise.
XUPDRIVE1 up_n up_q VDD VSS sg13g2_inv_2
XUPDRIVE2 UP up_n VDD VSS sg13g2_inv_8 $ about 60 fF of switch gates each
XUPBDRIVE1 upb_stage0 up_qb VDD VSS sg13g2_buf_1 $ aligns UPB's fall with DN's rise
XUPBDRIVE2 upb_stage1 upb_stage0 VDD VSS sg13g2_inv_2
XUPBDRIVE3 UPB upb_stage1 VDD VSS sg13g2_inv_8
XDNBDRIVE1 dnb_stage0 dn_qb VDD VSS sg13g2_buf_1
XDNBDRIVE2 dnb_stage1 dnb_stage0 VDD VSS sg13g2_inv_2
XDNBDRIVE3 DNB dnb_stage1 VDD VSS sg13g2_inv_8
XDNDRIVE1 dn_n dn_q VDD VSS sg13g2_inv_2
XDNDRIVE2 DN dn_n VDD VSS sg13g2_inv_8

* bang-bang sample
XSAMPLEDELAY sample_clock dn_copy dn_copy VDD VSS sg13g2_and2_1 $ matches the flip-flop's setup, BB flips within 12 ps of zero
XSAMPLE BB bb_n sample_clock up_copy RSTB VDD VSS sg13g2_dfrbp_1 $ BB = 1 when REF led DIV

* wire loads
XWIREREF ref_clock VSS cparasitic c=2f
XWIREDIV div_clock VSS cparasitic c=2f
XWIREUPQ up_q VSS cparasitic c=2f
XWIREUPQB up_qb VSS cparasitic c=2f
XWIREDNQ dn_q VSS cparasitic c=2f
XWIREDNQB dn_qb VSS cparasitic c=2f
XWIRECLEAR clear VSS cparasitic c=3f

.ends pfd
