* DCR unit paths against VDDI: the drawn unit and its candidates for less gain at cold
.option method=trap

* supplies
VDD vdd 0 {vdd}
VVDDI vddi 0 0.84
VGATE gate_low 0 0.3 $ raised low level of the code lines, the gate-drive candidate alone

* drawn unit, W 0.25 um, L 2.6 um, and the four lengthened fine bits
VLV1 vdd lv1 0
XLV1 vddi 0 lv1 lv1 sg13_lv_pmos w=0.25u l=2.6u ng=1
VLV2 vdd lv2 0
XLV2 vddi 0 lv2 lv2 sg13_lv_pmos w=0.25u l=5.2u ng=1
VLV4 vdd lv4 0
XLV4 vddi 0 lv4 lv4 sg13_lv_pmos w=0.25u l=10.4u ng=1
VLV8 vdd lv8 0
XLV8 vddi 0 lv8 lv8 sg13_lv_pmos w=0.25u l=20.8u ng=1
VLV16 vdd lv16 0
XLV16 vddi 0 lv16 lv16 sg13_lv_pmos w=0.25u l=41.6u ng=1

* rppd in series at the drain, 100 kOhm with L 1.4 um, the bits lengthening both
VPD1 vdd pd1 0
XPD1 pd1_d 0 pd1 pd1 sg13_lv_pmos w=0.25u l=1.4u ng=1
XRPD1 pd1_d vddi 0 rppd w=0.5u l=194.6u
VPD2 vdd pd2 0
XPD2 pd2_d 0 pd2 pd2 sg13_lv_pmos w=0.25u l=2.8u ng=1
XRPD2 pd2_d vddi 0 rppd w=0.5u l=389.2u
VPD4 vdd pd4 0
XPD4 pd4_d 0 pd4 pd4 sg13_lv_pmos w=0.25u l=5.6u ng=1
XRPD4 pd4_d vddi 0 rppd w=0.5u l=778.5u
VPD8 vdd pd8 0
XPD8 pd8_d 0 pd8 pd8 sg13_lv_pmos w=0.25u l=11.2u ng=1
XRPD8 pd8_d vddi 0 rppd w=0.5u l=1557u
VPD16 vdd pd16 0
XPD16 pd16_d 0 pd16 pd16 sg13_lv_pmos w=0.25u l=22.4u ng=1
XRPD16 pd16_d vddi 0 rppd w=0.5u l=3114u

* rhigh in series at the drain, 50 kOhm with L 2.0 um
VHR1 vdd hr1 0
XHR1 hr1_d 0 hr1 hr1 sg13_lv_pmos w=0.25u l=2.0u ng=1
XRHR1 hr1_d vddi 0 rhigh w=0.5u l=16.91u
VHR2 vdd hr2 0
XHR2 hr2_d 0 hr2 hr2 sg13_lv_pmos w=0.25u l=4.0u ng=1
XRHR2 hr2_d vddi 0 rhigh w=0.5u l=33.82u
VHR4 vdd hr4 0
XHR4 hr4_d 0 hr4 hr4 sg13_lv_pmos w=0.25u l=8.0u ng=1
XRHR4 hr4_d vddi 0 rhigh w=0.5u l=67.65u
VHR8 vdd hr8 0
XHR8 hr8_d 0 hr8 hr8 sg13_lv_pmos w=0.25u l=16.0u ng=1
XRHR8 hr8_d vddi 0 rhigh w=0.5u l=135.3u
VHR16 vdd hr16 0
XHR16 hr16_d 0 hr16 hr16 sg13_lv_pmos w=0.25u l=32.0u ng=1
XRHR16 hr16_d vddi 0 rhigh w=0.5u l=270.6u

* thick-oxide PMOS, W 1 um, L 2 um
VTO1 vdd to1 0
XTO1 vddi 0 to1 to1 sg13_hv_pmos w=1u l=2u ng=1
VTO2 vdd to2 0
XTO2 vddi 0 to2 to2 sg13_hv_pmos w=1u l=4u ng=1
VTO4 vdd to4 0
XTO4 vddi 0 to4 to4 sg13_hv_pmos w=1u l=8u ng=1
VTO8 vdd to8 0
XTO8 vddi 0 to8 to8 sg13_hv_pmos w=1u l=16u ng=1
VTO16 vdd to16 0
XTO16 vddi 0 to16 to16 sg13_hv_pmos w=1u l=32u ng=1

* gate at 0.3 V, L 1.5 um
VGD1 vdd gd1 0
XGD1 vddi gate_low gd1 gd1 sg13_lv_pmos w=0.25u l=1.5u ng=1
VGD2 vdd gd2 0
XGD2 vddi gate_low gd2 gd2 sg13_lv_pmos w=0.25u l=3u ng=1
VGD4 vdd gd4 0
XGD4 vddi gate_low gd4 gd4 sg13_lv_pmos w=0.25u l=6u ng=1
VGD8 vdd gd8 0
XGD8 vddi gate_low gd8 gd8 sg13_lv_pmos w=0.25u l=12u ng=1
VGD16 vdd gd16 0
XGD16 vddi gate_low gd16 gd16 sg13_lv_pmos w=0.25u l=24u ng=1

.control
set num_threads=1
dc VVDDI 0.3 0.95 0.01

* The top code (band 15, fine 4095) is 3495 units and the four lengthened bits, and m scales
* both the PMOS and the resistor exactly, so it is summed here rather than drawn.
foreach path lv pd hr to gd
  let unit = i(v{$path}1)
  let lower = i(v{$path}2) + i(v{$path}4) + i(v{$path}8) + i(v{$path}16)
  let top = 3495*unit + lower
  let carry = (unit - lower)/(unit/16) - 1
  meas dc unit_084 find unit at=0.84
  meas dc unit_089 find unit at=0.89
  meas dc unit_0547 find unit at=0.547
  meas dc top_084 find top at=0.84
  meas dc top_089 find top at=0.89
  meas dc carry_084 find carry at=0.84
  meas dc carry_050 find carry at=0.5
  echo "{$path}_unit_084_a = $&unit_084"
  echo "{$path}_unit_089_a = $&unit_089"
  echo "{$path}_unit_0547_a = $&unit_0547"
  echo "{$path}_top_084_a = $&top_084"
  echo "{$path}_top_089_a = $&top_089"
  echo "{$path}_carry_084_lsb = $&carry_084"
  echo "{$path}_carry_050_lsb = $&carry_050"
end
.endc
.end
