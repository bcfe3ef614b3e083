* Duty-cycle corrector and clock driver
.subckt dcc VDD VSS IN EN IB OUT

* enable inverter
XMENP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* bias mirror
XMBD IB IB VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=4 $ diode on the 20 uA sink
XCB IB VDD cap_cmim w=14u l=14u $ 0.3 pF holds IB against the limiters' edges

* starved stage 1
* Each limiter sits between its switch and the output: on the supply side, the node between
* them would charge to VDD while off and dump onto the output, bypassing the limiter.
XP1 P1S IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP1L S1 IB P1S VDD sg13_lv_pmos w=3u l=0.26u ng=2 $ fixed edge, about 20 uA from IB
XP1B S1 EN P1S VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ bypass when parked
XN1 S1 IN N1S VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ wide, so the starve device alone sets the edge
XN1S N1S VST VSS VSS sg13_lv_nmos w=1u l=1u ng=1 $ balance at 0.50-0.66 V on VST over corners

* restore inverter
XPR S1B S1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNR S1B S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* starved stage 2
XP2 P2S S1B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP2L S2 IB P2S VDD sg13_lv_pmos w=3u l=0.26u ng=2 $ second stage doubles the range
XP2B S2 EN P2S VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ bypass when parked
XN2 S2 S1B N2S VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XN2S N2S VST VSS VSS sg13_lv_nmos w=1u l=1u ng=1

* tapered driver
XPD1 D1 S2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 $ small, squares the slow edge
XND1 D1 S2 VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
XPD2 D2 D1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ taper of 4
XND2 D2 D1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XPD3 OUT D2 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8 $ 300 fF tree
XND3 OUT D2 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4

* duty sense and reference
XRS OUT VAVG VSS rppd w=0.5u l=38u $ 20 kohm
XCS VAVG VSS cap_cmim w=26u l=26u $ 1 pF, 20 ns with XRS
XRR1 VDD VREF VSS rppd w=1u l=150u $ 150 um2 each for 0.7 mV of mismatch
XRR2 VREF VSS VSS rppd w=1u l=150u
XCR VREF VSS cap_cmim w=26u l=26u $ 1 pF, same pole as the sense, so VDD steps cancel

* integrating OTA
* Loop: Gm 15 uS into 4 pF, times VDD and 1.5-5 of duty per volt of VST, puts the crossover
* at 1-3.5 MHz, below the 8 MHz sense pole; tau 45-150 ns. From a preset VST it settles within
* 0.5 % of duty in 0.2 us after an 8 % input step at ff, 480 MHz (scratch run, schematic).
XMT TAIL IB TEN VDD sg13_lv_pmos w=0.4u l=1u ng=1 $ 1 uA tail sets the loop gain
XMTS TEN ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ off when parked
XMA OA VREF TAIL VDD sg13_lv_pmos w=12u l=4u ng=2 $ 48 um2 for offset
XMB VST VAVG TAIL VDD sg13_lv_pmos w=12u l=4u ng=2
XML1 OA OA VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1 $ narrow: gate near VST; small, so its pole stays above 10 MHz
XML2 VST OA VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1
XCI VST VSS cap_cmim w=52u l=52u $ 4 pF integrator
XMPK VST EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ park: starve fully on

* wire loads
XCW1 S1 VSS cparasitic c=1f
XCW2 S2 VSS cparasitic c=1f
XCWD D2 VSS cparasitic c=3f
XCWV VST VSS cparasitic c=2f
.ends dcc
