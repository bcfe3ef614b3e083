* Ring oscillator and DCR
.subckt dco VDD VSS VDDI VRDDI P0 P1 P2 P3 N0 N1 N2 N3
+ BANDB14 BANDB13 BANDB12 BANDB11 BANDB10 BANDB9 BANDB8 BANDB7 BANDB6 BANDB5 BANDB4 BANDB3 BANDB2 BANDB1 BANDB0
+ FINEB11 FINEB10 FINEB9 FINEB8 FINEB7 FINEB6 FINEB5 FINEB4 FINEB3 FINEB2 FINEB1 FINEB0
+ REPB11 REPB10 REPB9 REPB8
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
.ends dco_stage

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

* DCR
* Every DCR path is one long PMOS from VDD to VDDI whose gate is its code line, so no series
* switch adds a resistance that does not scale with L. The unit is W=0.25u L=2.6u. A band row
* is 200 units and the fine LSB 1/16 unit, so one band step is exactly 3200 fine codes
* (BAND_STEP_CODES) and adjacent bands overlap by 895 of 4095 codes (21.9 %).

* base row
XBASE VDDI VSS VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=240 $ slowest code below 243 MHz at ff, extracted

* band rows
XROW0 VDDI BANDB0 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=200 $ equal rows, 0.78 of the fine span
XROW1 VDDI BANDB1 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=200
XROW2 VDDI BANDB2 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=200
XROW3 VDDI BANDB3 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=200
XROW4 VDDI BANDB4 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=200
XROW5 VDDI BANDB5 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=200
XROW6 VDDI BANDB6 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=200
XROW7 VDDI BANDB7 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=200
XROW8 VDDI BANDB8 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=200
XROW9 VDDI BANDB9 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=200
XROW10 VDDI BANDB10 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=200
XROW11 VDDI BANDB11 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=200
XROW12 VDDI BANDB12 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=200
XROW13 VDDI BANDB13 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=200
XROW14 VDDI BANDB14 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=200 $ fastest code above 528 MHz at ss, extracted

* fine array
* Bits 4 to 11 are copies of the unit, so their carries are exact; bits 0 to 3 lengthen it.
XF11 VDDI FINEB11 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=128
XF10 VDDI FINEB10 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=64
XF9 VDDI FINEB9 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=32
XF8 VDDI FINEB8 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=16
XF7 VDDI FINEB7 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=8
XF6 VDDI FINEB6 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=4
XF5 VDDI FINEB5 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=2
XF4 VDDI FINEB4 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1
XF3 VDDI FINEB3 VDD VDD sg13_lv_pmos w=0.25u l=5.2u ng=1
XF2 VDDI FINEB2 VDD VDD sg13_lv_pmos w=0.25u l=10.4u ng=1
XF1 VDDI FINEB1 VDD VDD sg13_lv_pmos w=0.25u l=20.8u ng=1
XF0 VDDI FINEB0 VDD VDD sg13_lv_pmos w=0.25u l=41.6u ng=1

* replica DCR
* The replica is the base, the rows and the four upper fine bits at 1/8, so its ratio to the
* DCR stays within 4 % over a band's fine span. It runs near VDD in triode, where its
* conductance to VDD still matches the DCR's in saturation, which carries the ring current.
* The copied fine bits have their own gate lines, driven from a held copy of the upper fine
* bits, so a limit cycle across a multiple of 256 codes does not switch the replica.
XRBASE VRDDI VSS VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=30
XRROW0 VRDDI BANDB0 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=25
XRROW1 VRDDI BANDB1 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=25
XRROW2 VRDDI BANDB2 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=25
XRROW3 VRDDI BANDB3 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=25
XRROW4 VRDDI BANDB4 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=25
XRROW5 VRDDI BANDB5 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=25
XRROW6 VRDDI BANDB6 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=25
XRROW7 VRDDI BANDB7 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=25
XRROW8 VRDDI BANDB8 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=25
XRROW9 VRDDI BANDB9 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=25
XRROW10 VRDDI BANDB10 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=25
XRROW11 VRDDI BANDB11 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=25
XRROW12 VRDDI BANDB12 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=25
XRROW13 VRDDI BANDB13 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=25
XRROW14 VRDDI BANDB14 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=25
XRF11 VRDDI REPB11 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=16
XRF10 VRDDI REPB10 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=8
XRF9 VRDDI REPB9 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=4
XRF8 VRDDI REPB8 VDD VDD sg13_lv_pmos w=0.25u l=2.6u ng=1 m=2

* P-path current DAC
* IPB selects binary PMOS copies of the IB_PP diode into one NMOS diode. DN sinks 20 times
* that; UP sources 20 times its PMOS copy, so one unit of ip is 40 uA into VDDI.
XPREF IB_PP IB_PP VDD VDD sg13_lv_pmos w=8u l=1u ng=4 $ takes the 20 uA sink of the bias block
XDAC5 D5 IB_PP VDD VDD sg13_lv_pmos w=0.8u l=1u ng=1 m=32 $ 2 uA a unit
XSW5 SUM IPB5 D5 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=8
XDAC4 D4 IB_PP VDD VDD sg13_lv_pmos w=0.8u l=1u ng=1 m=16
XSW4 SUM IPB4 D4 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=4
XDAC3 D3 IB_PP VDD VDD sg13_lv_pmos w=0.8u l=1u ng=1 m=8
XSW3 SUM IPB3 D3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=2
XDAC2 D2 IB_PP VDD VDD sg13_lv_pmos w=0.8u l=1u ng=1 m=4
XSW2 SUM IPB2 D2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDAC1 D1 IB_PP VDD VDD sg13_lv_pmos w=0.8u l=1u ng=1 m=2
XSW1 SUM IPB1 D1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XDAC0 D0 IB_PP VDD VDD sg13_lv_pmos w=0.8u l=1u ng=1
XSW0 SUM IPB0 D0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XNSUM SUM SUM VSS VSS sg13_lv_nmos w=8u l=2u ng=2 $ long, so the mirrors hold their ratio down to one unit
XNCOPY PSUM SUM VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XPSUM PSUM PSUM VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2

* P-path outputs
XUPS US PSUM VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 m=20 $ 0.3 V of overdrive at 1.3 mA
XUPW VDDI UPB US VDD sg13_lv_pmos w=80u l=0.13u ng=20 $ 40 mV at 2.5 mA
XDNW VDDI DN DS VSS sg13_lv_nmos w=40u l=0.13u ng=10
XDNS DS SUM VSS VSS sg13_lv_nmos w=8u l=2u ng=2 m=20

* supply-noise sinks
XVIC VDDI VCTRL VSS VSS sg13_lv_nmos w=34u l=0.26u ng=34 $ 8.5 ACSC units: 0.17 mA at VCTRL = 0.42 V, wide for G_m
XRVIC VRDDI VCTRL VSS VSS sg13_lv_nmos w=4u l=0.26u ng=4 $ VIC/8.5, the best ratio of DCR to replica supply current

* replica node shunt
* In the lowest bands the replica's resistance is ten times that of the top band, which
* raises the ACSC loop's gain and lowers the replica node's pole until the loop oscillates
* (band 0, fine 0 at tt and ff). The shunt holds the node's impedance near 2 kOhm above
* 16 MHz and leaves it alone at the 1 MHz of the supply tone.
XRSH VRDDI VSH VSS rppd w=2u l=15u $ about 2 kOhm
XCSH VSS VSH VSS VSS sg13_lv_nmos w=10u l=4u ng=2 m=15 $ about 5 pF

* VDDI decap
XDEC VSS VDDI VSS VSS sg13_lv_nmos w=10u l=4u ng=2 m=45 $ with the ring about 32 pF

.ends dco
