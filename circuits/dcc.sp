* Duty-cycle corrector and clock driver
.subckt dcc VDD VSS IN EN CKEN IB OUT

* enable inverter
XMENP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* bias mirror
XMBD IB IB VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=4 $ diode on the 20 uA sink
XMBP BN IB VDD VDD sg13_lv_pmos w=2u l=1u ng=1 $ 5 uA unit
XMBN BN BN VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XCB IB VDD cap_cmim w=10u l=10u $ holds IB against the limiters' edges

* steering pair
* VST shares 20 uA between the two edges' limiter diodes, on top of a floor each, so the
* starving is bounded both ways whatever the integrator holds.
XMST TS BN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=4 $ 20 uA
XMSA PA VST TS VSS sg13_lv_nmos w=4u l=1u ng=1 $ full steering within about 0.15 V of VC
XMSB PB VC TS VSS sg13_lv_nmos w=4u l=1u ng=1
XMFA PA BN VSS VSS sg13_lv_nmos w=1.25u l=1u ng=1 $ 6 uA floor keeps the slowest edge inside 875 ps at 480 MHz
XMFB PB BN VSS VSS sg13_lv_nmos w=1.25u l=1u ng=1
XMDA PA PA VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1
XMDB PB PB VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1
XCA PA VDD cap_cmim w=10u l=10u $ 0.15 pF against the limiters' kick
XCBB PB VDD cap_cmim w=10u l=10u

* starved stage A
* Both trimmed edges are slow rises through equal PMOS limiters into equal nodes, so at
* VST = VC the two delays match at every corner. A delays the falling edge of IN.
XPSA PMA IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XPLA SA PA PMA VDD sg13_lv_pmos w=2u l=0.25u ng=1 $ limiter on the node side, so no stored charge bypasses it
XNSA SA IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRAP RA SA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XRAN RA SA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XKA SA RA VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 $ weak keeper finishes the slow rise once it has tripped
XIAP RAB RA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIAN RAB RA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* starved stage B
* B delays the rising edge of IN. RB carries the same load as RA.
XPSB PMB RAB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XPLB SB PB PMB VDD sg13_lv_pmos w=2u l=0.25u ng=1
XNSB SB RAB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRBP RB SB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XRBN RB SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XKB SB RB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XCKP CK RB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ CK is the corrected clock
XCKN CK RB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCBP CKB CK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XCBN CKB CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* clock gate
* CKEN is sampled as CK falls and the reset acts only while CK is low, so the gate changes
* state only while the clock it gates is low and OUT never carries a cut pulse.
XGRST RSTB CKEN CKB VDD VSS sg13g2_nand2b_1
XGFF Q QN CKB CKEN RSTB VDD VSS sg13g2_dfrbp_1
XGNP1 GM CKB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XGNP2 G QN GM VDD sg13_lv_pmos w=3u l=0.13u ng=1
XGNN1 G CKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGNN2 G QN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* tapered driver
XPD2 D2 G VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XND2 D2 G VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XPD3 OUT D2 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8 $ 300 fF tree
XND3 OUT D2 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4

* duty sense
* The sense follows OUT while the clock runs and the gate's input CK while OUT is held, so
* the loop settles before CKEN rises.
XTON SN Q OUT VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ wide: its resistance differs high and low
XTOP SN QN OUT VDD sg13_lv_pmos w=4u l=0.13u ng=2
XTHN SN QN CK VSS sg13_lv_nmos w=2u l=0.13u ng=1
XTHP SN Q CK VDD sg13_lv_pmos w=4u l=0.13u ng=2
XRS SN VAVG VSS rppd w=0.5u l=115u $ 60 kohm, far above the switch
XCS VAVG VSS cap_cmim w=10.5u l=10.5u $ 0.17 pF, 10 ns with XRS

* reference at VDD/2 and steering centre at 0.6 VDD
* The centre sits above VREF so VST settles where the OTA's output pair is saturated.
XRR1 VDD VC VSS rppd w=1u l=120u
XRR3 VC VREF VSS rppd w=1u l=30u
XRR2 VREF VSS VSS rppd w=1u l=150u $ 150 um2 each side for matching
XCC VC VSS cap_cmim w=10u l=10u
XCR VREF VSS cap_cmim w=18u l=18u $ 0.5 pF, same pole as the sense, so VDD steps cancel

* integrating OTA
* Gm is about 25 uS into 1 pF. The source resistors trade Gm for slew, so VST leaves either
* rail at several V/us and the loop settles from a rail within 0.35 us at every corner.
XMOT OT BN OTS VSS sg13_lv_nmos w=2u l=1u ng=1 $ 10 uA
XMOE OTS EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ off when parked
XMOA OA VAVG OSA VSS sg13_lv_nmos w=8u l=2u ng=2 $ 16 um2 for offset
XMOB VST VREF OSB VSS sg13_lv_nmos w=8u l=2u ng=2
XROA OSA OT VSS rppd w=0.5u l=32u $ 17 kohm degeneration
XROB OSB OT VSS rppd w=0.5u l=32u
XMLA OA OA VDD VDD sg13_lv_pmos w=8u l=2u ng=2 $ 16 um2 for matching; wide, so the full tail fits at ss
XMLB VST OA VDD VDD sg13_lv_pmos w=8u l=2u ng=2
XCI VST VSS cap_cmim w=26u l=26u $ 1 pF integrator
XMPK VST ENB VC VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ park: VST to the steering centre

* wire loads
XCWA SA VSS cparasitic c=1f
XCWB SB VSS cparasitic c=1f
XCWX CKB VSS cparasitic c=2f
XCWD D2 VSS cparasitic c=3f
XCWV VST VSS cparasitic c=2f
.ends dcc
