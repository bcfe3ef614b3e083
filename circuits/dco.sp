* Ring oscillator and DCR
.subckt dco VDD VSS VDDI VRDDI P0 P1 P2 P3 N0 N1 N2 N3
+ BANDB14 BANDB13 BANDB12 BANDB11 BANDB10 BANDB9 BANDB8 BANDB7 BANDB6 BANDB5 BANDB4 BANDB3 BANDB2 BANDB1 BANDB0
+ FINEB9 FINEB8 FINEB7 FINEB6 FINEB5 FINEB4 FINEB3 FINEB2 FINEB1 FINEB0
+ IPB5 IPB4 IPB3 IPB2 IPB1 IPB0 UPB DN VCTRL IB_PP

* ring stage
.subckt dco_stage A B P N VDDI VSS
XAN P A VSS VSS sg13_lv_nmos w=60u l=0.26u ng=15 $ 2x min L for flicker, width for ring current
XAP P A VDDI VDDI sg13_lv_pmos w=120u l=0.26u ng=30
XBN N B VSS VSS sg13_lv_nmos w=60u l=0.26u ng=15
XBP N B VDDI VDDI sg13_lv_pmos w=120u l=0.26u ng=30
XLAN N P VSS VSS sg13_lv_nmos w=24u l=0.26u ng=6 $ latch at 0.4 of the main inverter
XLAP N P VDDI VDDI sg13_lv_pmos w=48u l=0.26u ng=12
XLBN P N VSS VSS sg13_lv_nmos w=24u l=0.26u ng=6
XLBP P N VDDI VDDI sg13_lv_pmos w=48u l=0.26u ng=12
XCP P VSS cparasitic c=10f
XCN N VSS cparasitic c=10f
.ends dco_stage

* Each fine bit is a DCR cell: a short switch from VDD and a long PMOS resistor to VDDI,
* gated by the tier enable. Bits 4 to 9 are copies of one cell, so the upper carries are
* exact; bits 0 to 3 lengthen the resistor instead (lengths set in a DC run at tt).
.subckt dco_fine VDD VDDI ENB FB9 FB8 FB7 FB6 FB5 FB4 FB3 FB2 FB1 FB0 mu=1 lu=2u l3=4u l2=8u l1=16u l0=32u
XS9 M9 FB9 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m={32*mu}
XR9 VDDI ENB M9 VDD sg13_lv_pmos w=0.15u l={lu} ng=1 m={32*mu}
XS8 M8 FB8 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m={16*mu}
XR8 VDDI ENB M8 VDD sg13_lv_pmos w=0.15u l={lu} ng=1 m={16*mu}
XS7 M7 FB7 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m={8*mu}
XR7 VDDI ENB M7 VDD sg13_lv_pmos w=0.15u l={lu} ng=1 m={8*mu}
XS6 M6 FB6 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m={4*mu}
XR6 VDDI ENB M6 VDD sg13_lv_pmos w=0.15u l={lu} ng=1 m={4*mu}
XS5 M5 FB5 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m={2*mu}
XR5 VDDI ENB M5 VDD sg13_lv_pmos w=0.15u l={lu} ng=1 m={2*mu}
XS4 M4 FB4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m={mu}
XR4 VDDI ENB M4 VDD sg13_lv_pmos w=0.15u l={lu} ng=1 m={mu}
XS3 M3 FB3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XR3 VDDI ENB M3 VDD sg13_lv_pmos w=0.15u l={l3} ng=1
XS2 M2 FB2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XR2 VDDI ENB M2 VDD sg13_lv_pmos w=0.15u l={l2} ng=1
XS1 M1 FB1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XR1 VDDI ENB M1 VDD sg13_lv_pmos w=0.15u l={l1} ng=1
XS0 M0 FB0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XR0 VDDI ENB M0 VDD sg13_lv_pmos w=0.15u l={l0} ng=1
.ends dco_fine

* One P-path cell: a current source switched into VDDI by UP and one switched out by DN.
.subckt dco_inject VDD VSS VDDI PBIAS NBIAS UPB DN IPB units=1
XIP IP IPB VDD VSS sg13g2_inv_1
XUG UG UPB IPB VDD VSS sg13g2_or2_1 $ low only while UP and the bit are on
XDG DG DN IP VDD VSS sg13g2_and2_1 $ same gate depth as the UP side
XUS US PBIAS VDD VDD sg13_lv_pmos w=10u l=0.5u ng=5 m={units} $ 2.5x the IB_PP diode, 50 uA a unit
XUW VDDI UG US VDD sg13_lv_pmos w=2u l=0.13u ng=1 m={units}
XDW VDDI DG DS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m={units}
XDS DS NBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m={units} $ 1:1 with the NMOS reference
.ends dco_inject

* ring
X0 N3 P3 P0 N0 VDDI VSS dco_stage $ crossed feedback makes four stages oscillate
X1 P0 N0 P1 N1 VDDI VSS dco_stage
X2 P1 N1 P2 N2 VDDI VSS dco_stage
X3 P2 N2 P3 N3 VDDI VSS dco_stage

* level shifter input dummies
XDP1 VSS P1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=2 $ two input gates of lvlshift on each net
XDN1 VSS N1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=2
XDP2 VSS P2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=2
XDN2 VSS N2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=2
XDP3 VSS P3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=2
XDN3 VSS N3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=2

* DCR cells
* Every DCR path is the same cell, a W=0.15u L=0.13u switch and a W=0.15u L=2u resistor
* (the fine cells differ in L only), so band steps, fine spans and the replica track
* over corners. Counts are cells; 35 cells conduct as 1 um of L=0.26u PMOS.

* base row
XBS MB VSS VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=318 $ lowest band below 256 MHz at ff
XBR VDDI VSS MB VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=318

* band rows
XR0S MR0 BANDB0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=51 $ 0.78 of the tier's fine span
XR0R VDDI VSS MR0 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=51
XR1S MR1 BANDB1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=51
XR1R VDDI VSS MR1 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=51
XR2S MR2 BANDB2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=67
XR2R VDDI VSS MR2 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=67
XR3S MR3 BANDB3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=67
XR3R VDDI VSS MR3 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=67
XR4S MR4 BANDB4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=89
XR4R VDDI VSS MR4 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=89
XR5S MR5 BANDB5 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=89
XR5R VDDI VSS MR5 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=89
XR6S MR6 BANDB6 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=117
XR6R VDDI VSS MR6 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=117
XR7S MR7 BANDB7 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=117
XR7R VDDI VSS MR7 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=117
XR8S MR8 BANDB8 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=154
XR8R VDDI VSS MR8 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=154
XR9S MR9 BANDB9 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=154
XR9R VDDI VSS MR9 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=154
XR10S MR10 BANDB10 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=204
XR10R VDDI VSS MR10 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=204
XR11S MR11 BANDB11 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=204
XR11R VDDI VSS MR11 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=204
XR12S MR12 BANDB12 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=269
XR12R VDDI VSS MR12 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=269
XR13S MR13 BANDB13 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=269
XR13R VDDI VSS MR13 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=269
XR14S MR14 BANDB14 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=355
XR14R VDDI VSS MR14 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=355

* fine tier enables
* Tier j serves bands 2j and 2j+1 alone, so the fine span follows the band: about 0.2 of
* the DCR conductance at the tier's first band.
XEN0 EN0B BANDB1 VDD VSS sg13g2_inv_1
XEN1 EN1B BANDB1 BANDB3 VDD VSS sg13g2_nand2b_1
XEN2 EN2B BANDB3 BANDB5 VDD VSS sg13g2_nand2b_1
XEN3 EN3B BANDB5 BANDB7 VDD VSS sg13g2_nand2b_1
XEN4 EN4B BANDB7 BANDB9 VDD VSS sg13g2_nand2b_1
XEN5 EN5B BANDB9 BANDB11 VDD VSS sg13g2_nand2b_1
XEN6 EN6B BANDB11 BANDB13 VDD VSS sg13g2_nand2b_1

* fine tiers
* Tier 0 is 6 % shorter than its DC sizing: it lifts the top of band 1 over the bottom of band 2
* at ss, where the overlap was 14.1 %, and leaves fine code 0 (the slowest code) unchanged.
XF0 VDD VDDI EN0B FINEB9 FINEB8 FINEB7 FINEB6 FINEB5 FINEB4 FINEB3 FINEB2 FINEB1 FINEB0 dco_fine mu=2 lu=3.837u l3=3.837u l2=7.817u l1=15.747u l0=31.517u
XF1 VDD VDDI EN1B FINEB9 FINEB8 FINEB7 FINEB6 FINEB5 FINEB4 FINEB3 FINEB2 FINEB1 FINEB0 dco_fine mu=2 lu=3.051u l3=3.051u l2=6.261u l1=12.659u l0=25.394u
XF2 VDD VDDI EN2B FINEB9 FINEB8 FINEB7 FINEB6 FINEB5 FINEB4 FINEB3 FINEB2 FINEB1 FINEB0 dco_fine mu=2 lu=2.273u l3=2.273u l2=4.71u l1=9.567u l0=19.243u
XF3 VDD VDDI EN3B FINEB9 FINEB8 FINEB7 FINEB6 FINEB5 FINEB4 FINEB3 FINEB2 FINEB1 FINEB0 dco_fine mu=3 lu=2.603u l3=1.679u l2=3.526u l1=7.207u l0=14.543u
XF4 VDD VDDI EN4B FINEB9 FINEB8 FINEB7 FINEB6 FINEB5 FINEB4 FINEB3 FINEB2 FINEB1 FINEB0 dco_fine mu=4 lu=2.632u l3=1.231u l2=2.632u l1=5.425u l0=10.992u
XF5 VDD VDDI EN5B FINEB9 FINEB8 FINEB7 FINEB6 FINEB5 FINEB4 FINEB3 FINEB2 FINEB1 FINEB0 dco_fine mu=5 lu=2.486u l3=0.891u l2=1.955u l1=4.075u l0=8.303u
XF6 VDD VDDI EN6B FINEB9 FINEB8 FINEB7 FINEB6 FINEB5 FINEB4 FINEB3 FINEB2 FINEB1 FINEB0 dco_fine mu=6 lu=2.244u l3=0.633u l2=1.439u l1=3.048u l0=6.254u
XF7 VDD VDDI BANDB13 FINEB9 FINEB8 FINEB7 FINEB6 FINEB5 FINEB4 FINEB3 FINEB2 FINEB1 FINEB0 dco_fine mu=8 lu=2.269u l3=0.5u l2=1.048u l1=2.269u l0=4.701u

* replica base and rows
* Each replica row is 1/8 of its band's step plus half the change in fine span, so
* R_replica/R_DCR is 8 at mid fine code in every band.
XRBS MRB VSS VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=44
XRBR VRDDI VSS MRB VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=44
XRR0S MRR0 BANDB0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=6
XRR0R VRDDI VSS MRR0 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=6
XRR1S MRR1 BANDB1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=8
XRR1R VRDDI VSS MRR1 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=8
XRR2S MRR2 BANDB2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=8
XRR2R VRDDI VSS MRR2 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=8
XRR3S MRR3 BANDB3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=10
XRR3R VRDDI VSS MRR3 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=10
XRR4S MRR4 BANDB4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=11
XRR4R VRDDI VSS MRR4 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=11
XRR5S MRR5 BANDB5 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=14
XRR5R VRDDI VSS MRR5 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=14
XRR6S MRR6 BANDB6 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=15
XRR6R VRDDI VSS MRR6 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=15
XRR7S MRR7 BANDB7 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=17
XRR7R VRDDI VSS MRR7 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=17
XRR8S MRR8 BANDB8 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=19
XRR8R VRDDI VSS MRR8 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=19
XRR9S MRR9 BANDB9 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=24
XRR9R VRDDI VSS MRR9 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=24
XRR10S MRR10 BANDB10 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=25
XRR10R VRDDI VSS MRR10 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=25
XRR11S MRR11 BANDB11 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=31
XRR11R VRDDI VSS MRR11 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=31
XRR12S MRR12 BANDB12 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=33
XRR12R VRDDI VSS MRR12 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=33
XRR13S MRR13 BANDB13 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=41
XRR13R VRDDI VSS MRR13 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=41
XRR14S MRR14 BANDB14 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=44
XRR14R VRDDI VSS MRR14 VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=44

* P-path references
XPREF IB_PP IB_PP VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 $ takes the 20 uA sink of the bias block
XNFEED NBIAS IB_PP VDD VDD sg13_lv_pmos w=10u l=0.5u ng=5 $ one unit feeds the DN reference
XNREF NBIAS NBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2

* P-path cells
XI5 VDD VSS VDDI IB_PP NBIAS UPB DN IPB5 dco_inject units=32
XI4 VDD VSS VDDI IB_PP NBIAS UPB DN IPB4 dco_inject units=16
XI3 VDD VSS VDDI IB_PP NBIAS UPB DN IPB3 dco_inject units=8
XI2 VDD VSS VDDI IB_PP NBIAS UPB DN IPB2 dco_inject units=4
XI1 VDD VSS VDDI IB_PP NBIAS UPB DN IPB1 dco_inject units=2
XI0 VDD VSS VDDI IB_PP NBIAS UPB DN IPB0 dco_inject units=1

* supply-noise sinks
XVIC VDDI VCTRL VSS VSS sg13_lv_nmos w=34u l=0.26u ng=34 $ 17 ACSC units: 0.39 mA at VCTRL = 0.48 V, wide for G_m
XRVIC VRDDI VCTRL VSS VSS sg13_lv_nmos w=4u l=0.26u ng=4 $ VIC/8.5, the best ratio of DCR to replica supply current

* VDDI decap
XDEC VSS VDDI VSS VSS sg13_lv_nmos w=10u l=4u ng=2 m=45 $ with the ring about 32 pF: tau 2.9 ns at 256 MHz, 1.75 ns at 480 MHz (tt)

* wire loads
XCWI VDDI VSS cparasitic c=50f
XCWR VRDDI VSS cparasitic c=10f
XCWU UPB VSS cparasitic c=5f
XCWD DN VSS cparasitic c=5f
.ends dco
