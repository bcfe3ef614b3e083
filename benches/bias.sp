* Bias reference bench
.option method=trap
.csparam supply_voltage={vdd}

* supplies, the receiving blocks on their own
VDD vdd 0 {vdd}
VBIAS vdd_bias 0 {vdd}
VACSC vdd load_acsc 0
VPP vdd load_pp 0
VDCC vdd load_dcc 0

* enable from the logic through its kit buffer, rising at 200 ns
VENSRC en_src 0 pwl(0 0 200n 0 200.1n {vdd})
RENSRC en_src en_in 50
XENBUF en en_in vdd 0 sg13g2_buf_1

* device under test
XBIAS vdd_bias 0 en ib_acsc ib_pp ib_dcc bias

* receiving blocks' diode-connected PMOS and wires
XLOADACSC ib_acsc ib_acsc load_acsc load_acsc sg13_lv_pmos w=6u l=0.5u ng=1
XLOADPP ib_pp ib_pp load_pp load_pp sg13_lv_pmos w=6u l=0.5u ng=1
XLOADDCC ib_dcc ib_dcc load_dcc load_dcc sg13_lv_pmos w=6u l=0.5u ng=1
XWIREACSC ib_acsc 0 cparasitic c=20f
XWIREPP ib_pp 0 cparasitic c=20f
XWIREDCC ib_dcc 0 cparasitic c=20f

* second copy, outputs held by a swept source for compliance
VBIAS2 vdd_bias2 0 {vdd}
VPIN pin 0 0.6
VPINACSC pin pin_acsc 0
VPINPP pin pin_pp 0
VPINDCC pin pin_dcc 0
XBIAS2 vdd_bias2 0 vdd_bias2 pin_acsc pin_pp pin_dcc bias

.control
set num_threads=1

* start-up from EN and the three currents
tran 0.1n 1.4u 0 1n
meas tran off_acsc find i(VACSC) at=190n
meas tran off_pp find i(VPP) at=190n
meas tran off_dcc find i(VDCC) at=190n
meas tran off_supply find i(VBIAS) at=190n
meas tran i_acsc avg i(VACSC) from=1.3u to=1.4u
meas tran i_pp avg i(VPP) from=1.3u to=1.4u
meas tran i_dcc avg i(VDCC) from=1.3u to=1.4u
meas tran supply avg i(VBIAS) from=1.3u to=1.4u
meas tran v_pin find v(ib_pp) at=1.4u
meas tran peak_pp max i(VPP) from=200n to=1.4u
let deviation_pp = abs(i(VPP)/i_pp - 1)
meas tran reach_pp when deviation_pp=0.01 cross=LAST
let settle_pp = reach_pp - 200n
let overshoot_pp = peak_pp/i_pp - 1
let largest = i_acsc
if i_pp > largest
  let largest = i_pp
end
if i_dcc > largest
  let largest = i_dcc
end
let smallest = i_acsc
if i_pp < smallest
  let smallest = i_pp
end
if i_dcc < smallest
  let smallest = i_dcc
end
let spread = largest - smallest
let bias_power = -supply*supply_voltage
let total_power = bias_power + (i_acsc + i_pp + i_dcc)*supply_voltage
echo "off_acsc_a = $&off_acsc"
echo "off_pp_a = $&off_pp"
echo "off_dcc_a = $&off_dcc"
echo "off_supply_a = $&off_supply"
echo "acsc_a = $&i_acsc"
echo "pp_a = $&i_pp"
echo "dcc_a = $&i_dcc"
echo "spread_a = $&spread"
echo "pin_v = $&v_pin"
echo "settle_1pct_s = $&settle_pp"
echo "overshoot = $&overshoot_pp"
echo "bias_power_w = $&bias_power"
echo "total_power_w = $&total_power"

* compliance, 0.3 V to 1.0 V at the pins
dc VPIN 0.3 1.0 0.05
meas dc i_low find i(VPINPP) at=0.3
meas dc i_mid find i(VPINPP) at=0.6
meas dc i_high find i(VPINPP) at=1.0
let droop_low = i_low/i_mid - 1
let rise_high = i_high/i_mid - 1
echo "pp_0v3_a = $&i_low"
echo "pp_0v6_a = $&i_mid"
echo "pp_1v0_a = $&i_high"
echo "change_0v3 = $&droop_low"
echo "change_1v0 = $&rise_high"
.endc
.end
