* Supply-noise compensation
.subckt acsc VDD VSS VDDI VRDDI VCTRL IB EN RST

* The loop holds the replica node VRDDI still against VDD through the R-VIC; the main VIC in
* the oscillator cell, k times wider on the same VCTRL, then sinks the matching current at VDDI.
* VDDI is not sensed, so P-path and fine-code steps are not fought.

* control logic
XIEN ENB EN VDD VSS sg13g2_inv_1
XIRS RSTB RST VDD VSS sg13g2_inv_1
XNSH SHORTB RST ENB VDD VSS sg13g2_nor2_1 $ short at reset or bypass
XISH SHORT SHORTB VDD VSS sg13g2_inv_1

* bias mirrors
XMPB IB IB VDD VDD sg13_lv_pmos w=8u l=1u ng=4 $ diode for the 20 uA sink
XMPQ VQ IB VDD VDD sg13_lv_pmos w=8u l=1u ng=4 $ 20 uA
XMNQ VQ VQ VSS VSS sg13_lv_nmos w=4u l=0.26u ng=4 $ half the VIC current of a 2u diode, which left the ring little of the base row at ss
XMPC VCN IB VDD VDD sg13_lv_pmos w=8u l=1u ng=4 $ 20 uA
XMNC VCN VCN VSS VSS sg13_lv_nmos w=1u l=3u ng=1 $ cascode gate, about 0.8 V

* replica follower
XMSF VDD VRDDI VS VSS sg13_lv_nmos w=6u l=0.5u ng=2 $ shifts VRDDI down to the PMOS pair's range
XRSB VS VSS VSS rppd w=2u l=13u $ 1.7 kOhm load, quieter than a mirrored sink

* LPF1
XRL VS VSL VSS rhigh w=1u l=110u $ 163 kOhm: C_L with the pair gate is 6 pF, 150 kHz
XCL VSL VSS cap_cmim w=57.7u l=57.7u $ 5 pF

* error amplifier
* The output is referred to VSS like the VIC gates, so with the inputs shorted VCTRL stays still.
XMT TAIL IB VDD VDD sg13_lv_pmos w=96u l=1u ng=48 $ 240 uA
XM1 D1 VS TAIL VDD sg13_lv_pmos w=72u l=0.75u ng=18 $ large pair for flicker and offset
XM2 EO VSL TAIL VDD sg13_lv_pmos w=72u l=0.75u ng=18
XM3 C1 D1 VSS VSS sg13_lv_nmos w=12u l=1.5u ng=2 $ long for flicker, wide for the pair's headroom at ss
XM4 C2 D1 VSS VSS sg13_lv_nmos w=12u l=1.5u ng=2
XM3C D1 VCN C1 VSS sg13_lv_nmos w=16u l=0.26u ng=4 $ cascodes raise the gain, not the load
XM4C EO VCN C2 VSS sg13_lv_nmos w=16u l=0.26u ng=4
XCO EO VSS cap_cmim w=16u l=16u $ 0.38 pF: f_pEA near 6 MHz, as the replica node has a pole near 200 MHz

* HPF and LPF2
* C_H passes the EA's output to VCTRL above f_pH; R_H holds VCTRL's DC at the VQ diode, so the
* VIC's quiescent current is the mirror's and not the EA's offset times its gain.
XCH EO VCTRL cap_cmim w=57.7u l=57.7u $ 5 pF
XRH VCTRL VQ VSS rhigh w=1u l=135u $ 200 kOhm, R_H C_H = R_L C_L at 150 kHz

* reset and bypass switches
XSLN VS SHORT VSL VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ wide: holds the EA inputs equal at 1 MHz
XSLP VS SHORTB VSL VDD sg13_lv_pmos w=4u l=0.13u ng=2
XSHN VCTRL RST VQ VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ holds VCTRL closer to VQ when a replica move kicks it in reset
XSHP VCTRL RSTB VQ VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSEN EO SHORT D1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ holds EO at the mirror diode, precharges C_H
XSEP EO SHORTB D1 VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends acsc
