* Divide-by-8 to 15 chain
.subckt divider VDD VSS CLK P0 P1 P2 RSTB DIV

* release on a falling clock edge
XCKB CLKB CLK VDD VSS sg13g2_inv_1
XSYNC RELEASE RELEASEB CLKB VDD RSTB VDD VSS sg13g2_dfrbp_1
XOPEN OPEN OPENB CLKB RELEASE RSTB VDD VSS sg13g2_dfrbp_1

* gate the first cell's clock
XGATE CLK0 CLK RELEASE VDD VSS sg13g2_and2_2 $ clock input on the faster pin A

* cell chain
X0 VDD VSS CLK0 MOD1 P0 MOD0 OUT0 div23
X1 VDD VSS OUT0 MOD2 P1 MOD1 OUT1 div23
X2 VDD VSS OUT1 VDD P2 MOD2 OUT2 div23

* Hold each cell at OUT low and MODOUT high while its clock is low: with the clock low
* these two output nodes are the whole state of a TSPC cell, and from this state the
* first MOD0 rising edge comes exactly N clock edges after release.
XR0 OUT0 RELEASEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small, holds a floating node
XR1 OUT1 RELEASEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XR2 OUT2 RELEASEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0 MOD0 RELEASE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ small, holds a floating node
XS1 MOD1 RELEASE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XS2 MOD2 RELEASE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* Open the output one clock cycle after release, once the first edge has cleared MOD0.
XOUT DIV MOD0 OPEN VDD VSS sg13g2_and2_2 $ drives the detector flip-flop and a logic input

* wire loads
XCW0 CLK0 VSS cparasitic c=2f
XCW1 RELEASE VSS cparasitic c=3f
XCW2 RELEASEB VSS cparasitic c=3f
.ends divider
