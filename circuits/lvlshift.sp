* Ring to CMOS level shifter
.subckt lvlshift VDD VSS VDDI P N OUT

* The input devices switch against VSS on the ring's 0..VDDI swing, so VDDI itself
* connects to nothing here.

* true half, high while P is high
XM1A XA P VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ on at 0.55 V gate, ss hot
XM3A XA XA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM4A YA XA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ 2:1 mirror speeds the rising edge
XM2A YA N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ equal to XM1A for equal input loads

* mirror half, loads P and N equally
XM1B XB N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM3B XB XB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM4B YB XB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XM2B YB P VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* first inverters
XIAP ZA YA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIAN ZA YA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIBP ZB YB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIBN ZB YB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* weak cross-coupled pair, pulls the crossings together
XKAP ZA ZB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XKAN ZA ZB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XKBP ZB ZA VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XKBN ZB ZA VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* output driver and its twin
XOA OUT ZA VDD VSS sg13g2_inv_2 $ divider clock and 10 fF corrector input
XOB OUTB ZB VDD VSS sg13g2_inv_2

* wire loads
XCA YA VSS cparasitic c=1f
XCB YB VSS cparasitic c=1f
XCO OUT VSS cparasitic c=2f
XCOB OUTB VSS cparasitic c=2f
.ends lvlshift
