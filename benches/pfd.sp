* Phase-frequency detector bench
.option method=trap
.csparam supply_voltage={vdd}

* stimulus timing
.param tref=31.25n
.param edge=80p
.param shift=0
.param rstb_low=0

* supplies
VDD vdd 0 {vdd}
VPFD vdd_pfd 0 {vdd}

* reference through its kit buffer
VREFSRC ref_src 0 pulse(0 {vdd} 4n {edge} {edge} {tref/2-edge} {tref})
RREF ref_src ref_in 50
XREFBUF ref ref_in vdd 0 sg13g2_buf_2

* divider output, 1 ns high, through its source impedance
VDIVSRC div_src 0 pulse(0 {vdd} {4n+shift} {edge} {edge} 1n {tref})
RDIV div_src div 200

* logic reset, released before the first edges
VRSTB rstb_src 0 pwl(0 0 1n 0 1.1n {vdd*(1-rstb_low)})
XRSTBBUF rstb rstb_src vdd 0 sg13g2_buf_1

* device under test
XPFD vdd_pfd 0 ref div rstb up upb dn dnb bb pfd

* oscillator switch gates and wires, about 60 fF each
XLOADUP vdd up vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16
XLOADUPB vdd upb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16
XLOADDN 0 dn 0 0 sg13_lv_nmos w=40u l=0.13u ng=16
XLOADDNB 0 dnb 0 0 sg13_lv_nmos w=40u l=0.13u ng=16
XWIREUP up 0 cparasitic c=10f
XWIREUPB upb 0 cparasitic c=10f
XWIREDN dn 0 cparasitic c=10f
XWIREDNB dnb 0 cparasitic c=10f

* BB's flip-flop in the logic
XBBLOAD bb_q bb_qn ref bb rstb vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
let half = 0.5*supply_voltage
let low = 0.1*supply_voltage
let high = 0.9*supply_voltage
let cycle_start = 2.5n
let cycle_end = 2.5n + 31.25n
let tstop = 38.5n

* measure the pin skew, sources 1 ps apart so no breakpoints coincide
alterparam shift = 1p
reset
tran 1p $&tstop 0 5p
meas tran skew trig v(ref) val=$&half rise=2 targ v(div) val=$&half rise=2
let skew0 = skew - 1p
set skew_value = "$&skew0"

* sweep phase offsets at the pins, positive when REF leads
foreach offset -1e-9 -100e-12 -20e-12 0 20e-12 100e-12 1e-9
  let shiftnow = $offset - $skew_value
  alterparam shift = $&shiftnow
  reset
  tran 1p $&tstop 0 5p
  meas tran pin trig v(ref) val=$&half rise=2 targ v(div) val=$&half rise=2
  meas tran up_width trig v(up) val=$&half rise=2 targ v(up) val=$&half fall=2
  meas tran dn_width trig v(dn) val=$&half rise=2 targ v(dn) val=$&half fall=2
  meas tran upb_width trig v(upb) val=$&half fall=2 targ v(upb) val=$&half rise=2
  meas tran dnb_width trig v(dnb) val=$&half fall=2 targ v(dnb) val=$&half rise=2
  meas tran clear_width trig v(xpfd.clear) val=$&half fall=2 targ v(xpfd.clear) val=$&half rise=3
  meas tran up_dn_rise trig v(dn) val=$&half rise=2 targ v(up) val=$&half rise=2
  meas tran upb_dn_on trig v(dn) val=$&half rise=2 targ v(upb) val=$&half fall=2
  meas tran dn_edge trig v(dn) val=$&low rise=2 targ v(dn) val=$&high rise=2
  meas tran upb_edge trig v(upb) val=$&high fall=2 targ v(upb) val=$&low fall=2
  meas tran bb_final find v(bb) at=$&tstop
  meas tran ipfd avg i(VPFD) from=$&cycle_start to=$&cycle_end

  * name the figures by the offset, lead_20ps for REF 20 ps ahead
  let picoseconds = abs($offset)*1e12
  set magnitude = "$&picoseconds"
  set label = lead_{$magnitude}ps
  if $offset < 0
    set label = lag_{$magnitude}ps
  end
  if $offset = 0
    set label = zero
  end
  let difference = up_width - dn_width
  let power = -ipfd*supply_voltage
  let bb_bit = 0
  if bb_final > half
    let bb_bit = 1
  end
  echo "pin_offset_{$label}_s = $&pin"
  echo "up_width_{$label}_s = $&up_width"
  echo "dn_width_{$label}_s = $&dn_width"
  echo "difference_{$label}_s = $&difference"
  echo "upb_width_{$label}_s = $&upb_width"
  echo "dnb_width_{$label}_s = $&dnb_width"
  echo "clear_width_{$label}_s = $&clear_width"
  echo "up_dn_rise_{$label}_s = $&up_dn_rise"
  echo "upb_dn_on_{$label}_s = $&upb_dn_on"
  echo "dn_rise_10_90_{$label}_s = $&dn_edge"
  echo "upb_fall_90_10_{$label}_s = $&upb_edge"
  echo "bb_{$label} = $&bb_bit"
  echo "power_{$label}_w = $&power"
end

* hold both flip-flops with RSTB low
alterparam shift = 1p
alterparam rstb_low = 1
reset
tran 1p $&tstop 0 5p
meas tran up_held max v(up) from=2n to=$&tstop
meas tran dn_held max v(dn) from=2n to=$&tstop
meas tran bb_held max v(bb) from=2n to=$&tstop
echo "up_held_v = $&up_held"
echo "dn_held_v = $&dn_held"
echo "bb_held_v = $&bb_held"
.endc
.end
