* P-path charge and BB against the phase at the detector's inputs
.option method=trap
.csparam supply_voltage={vdd}

* stimulus timing
.param tref=31.25n
.param edge=80p
.param shift=0
.param vddi_level=0.724
.param ip=28

* supplies
VDD vdd 0 {vdd}
VVDDI vddi 0 {vddi_level} $ holds VDDI at N = 15's level at tt and measures the P-path's charge

* reference through 50 ohm and its kit buffers, as at the top level
VREFSRC ref_src 0 pulse(0 {vdd} 4n {edge} {edge} {tref/2-edge} {tref})
RREF ref_src ref 50
XREFBUF ref_i ref vdd 0 sg13g2_buf_2
XREFCLK refclk ref_i vdd 0 sg13g2_buf_2
XWIREREF ref_i 0 cparasitic c=5f

* divider output from the divider's own output gate, 1 ns high
VDIVSRC div_src 0 pulse(0 {vdd} {4n+shift} {edge} {edge} 1n {tref})
XDIVGATE div div_src vdd vdd 0 sg13g2_and2_2
XDIVCLK divclk div vdd 0 sg13g2_buf_1
XWIREDIV div 0 cparasitic c=5f

* logic reset, released before the first edges
VRSTB rstb_src 0 pwl(0 0 1n 0 1.1n {vdd})
XRSTBBUF rstb rstb_src vdd 0 sg13g2_buf_1

* detector, its BB buffer and its wires to the P-path switches
XPFD vdd 0 ref_i div rstb up upb dn dnb bb_i pfd
XBB bb bb_i vdd 0 sg13g2_buf_1
XWIREUPB upb 0 cparasitic c=10f
XWIREDN dn 0 cparasitic c=10f

* bias and the oscillator cell with its DCR off and ip at N = 15's default
XBIAS vdd 0 vdd ib_acsc ib_pp ib_dcc bias
XACSCLOAD ib_acsc ib_acsc vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XDCCLOAD ib_dcc ib_dcc vdd vdd sg13_lv_pmos w=4u l=1u ng=2
VIPB5 ipb5 0 {vdd}
VIPB4 ipb4 0 0
VIPB3 ipb3 0 0
VIPB2 ipb2 0 0
VIPB1 ipb1 0 {vdd}
VIPB0 ipb0 0 {vdd}
XDCO vdd 0 vddi vdd p0 p1 p2 p3 n0 n1 n2 n3
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd
+ ipb5 ipb4 ipb3 ipb2 ipb1 ipb0 upb dn 0 ib_pp dco

* Hold the ring still, so only the P-path's pulses move VDDI's current. The stage that these
* sources drive fights them with a steady current, which the quiet window takes out.
VSTILLP p3 0 0
VSTILLN n3 0 {vddi_level}

.control
set num_threads=1
let half = 0.5*supply_voltage
let tstop = 4n + 2*31.25n - 3n
let pulse_from = 4n + 31.25n - 2n
let pulse_to = 4n + 31.25n + 8n
let quiet_from = 4n + 31.25n + 14n
let quiet_to = tstop

* measure the pin skew, sources 1 ps apart so no breakpoints coincide
alterparam shift = 1p
reset
tran 1p $&tstop 0 5p
meas tran skew trig v(ref_i) val=$&half rise=2 targ v(div) val=$&half rise=2
let skew0 = skew - 1p
set skew_value = "$&skew0"

* sweep DIV against REF at the detector's inputs, positive when DIV is late
foreach offset -40e-12 -20e-12 -10e-12 -8e-12 -6e-12 -4e-12 0 20e-12 40e-12 60e-12 80e-12 100e-12
  let shiftnow = $offset - $skew_value
  alterparam shift = $&shiftnow
  reset
  tran 1p $&tstop 0 5p
  meas tran pin trig v(ref_i) val=$&half rise=2 targ v(div) val=$&half rise=2
  meas tran upb_width trig v(upb) val=$&half fall=2 targ v(upb) val=$&half rise=2
  meas tran dn_width trig v(dn) val=$&half rise=2 targ v(dn) val=$&half fall=2
  meas tran charge integ i(vvddi) from=$&pulse_from to=$&pulse_to
  meas tran quiet avg i(vvddi) from=$&quiet_from to=$&quiet_to
  meas tran bb_final find v(bb) at=$&tstop

  * name the figures by the offset, late_20ps for DIV 20 ps after REF
  let picoseconds = abs($offset)*1e12
  set magnitude = "$&picoseconds"
  set label = late_{$magnitude}ps
  if $offset < 0
    set label = early_{$magnitude}ps
  end
  if $offset = 0
    set label = zero
  end
  let net = charge - quiet*(pulse_to - pulse_from)
  let bb_bit = 0
  if bb_final > half
    let bb_bit = 1
  end
  echo "pin_offset_{$label}_s = $&pin"
  echo "upb_width_{$label}_s = $&upb_width"
  echo "dn_width_{$label}_s = $&dn_width"
  echo "charge_{$label}_c = $&net"
  echo "bb_{$label} = $&bb_bit"
end
.endc
.end
