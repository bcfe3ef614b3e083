* Level shifter and divider bench
* Shunt every node by 1e15 ohm: at ss and -40 C the operating point with all P bits low
* does not converge without it.
.option method=trap rshunt=1e15

* the chain of three 2/3 cells, which is no cell of its own
.include $ROOT/circuits/divider.sp

* stimulus
.param f=480e6
.param vddi=0.85
.param period={1/f}
.param edge={period/8}
.param release=10.3n
.param n_low=0
.param n_high=0
.csparam supply={vdd}
.csparam period={period}
.csparam release={release}

* supplies, one a block for its power
VDD vdd 0 {vdd}
VLS vdd_ls 0 {vdd}
VDIV vdd_div 0 {vdd}
VDDI vddi 0 {vddi}

* ring outputs, VDDI swing, through the ring stage's output resistance
VP p_src 0 pulse(0 {vddi} 0.5n {edge} {edge} {period/2-edge} {period})
VN n_src 0 pulse({vddi} 0 0.5n {edge} {edge} {period/2-edge} {period})
RP p_src ring_p 200
RN n_src ring_n 200

* device under test
XLS vdd_ls 0 vddi ring_p ring_n clk lvlshift
XDIV vdd_div 0 clk p0 p1 p2 rstb div divider

* duty-cycle corrector input
XDCC clk 0 cap_cmim w=2.58u l=2.58u

* division ratio bits and reset through the logic's kit buffers
VP0 p0_src 0 {vdd*n_low}
VP1 p1_src 0 {vdd*n_low}
VP2 p2_src 0 {vdd*n_high}
VRSTB rstb_src 0 pwl(0 0 {release} 0 {release+80p} {vdd})
XBP0 p0 p0_src vdd 0 sg13g2_buf_1
XBP1 p1 p1_src vdd 0 sg13g2_buf_1
XBP2 p2 p2_src vdd 0 sg13g2_buf_1
XBRSTB rstb rstb_src vdd 0 sg13g2_buf_1

* phase detector flip-flop and a logic input on DIV
XPFD pfd_q pfd_qn div vdd rstb vdd 0 sg13g2_dfrbp_1
XLOGIC div_logic div vdd 0 sg13g2_inv_1

.control
set num_threads=1
let half = 0.5*supply

* run N = 8 (all bits low), then N = 15 (all bits high)
foreach n 8 15
  if $n = 8
    alterparam n_low = 0
    alterparam n_high = 0
  else
    alterparam n_low = 1
    alterparam n_high = 1
  end
  reset
  let t_stop = release + ($n*5+4)*period
  let t_max = period/100
  tran 1p $&t_stop 0 $&t_max

  * release: RSTB at the divider pin, the next CLK fall, the N-th CLK rise after it
  meas tran t_rstb when v(rstb)=half rise=1
  meas tran t_fall when v(clk)=half fall=1 td=t_rstb
  meas tran t_edge when v(clk)=half rise=$n td=t_fall

  * DIV rises, first and fifth after release
  meas tran t_div1 when v(div)=half rise=1 td=t_rstb
  meas tran t_div5 when v(div)=half rise=5 td=t_rstb
  meas tran t_divfall when v(div)=half fall=1 td=t_div1
  let ratio = (t_div5 - t_div1)/(4*period)
  let delay = t_div1 - t_edge
  let high = t_divfall - t_div1
  * A failed meas or run leaves delay undefined or zero, the test false and the latency 0.
  let latency = 0
  if delay > 0 & delay <= period
    let latency = $n
  end
  echo "ratio_n$n = $&ratio"
  echo "latency_n$n = $&latency"
  echo "release_delay_n{$n}_s = $&delay"
  echo "div_high_n{$n}_s = $&high"

  * CLK duty and level shifter delay, one cycle
  meas tran t_in when v(ring_p)=v(ring_n) rise=2 td=t_div1
  meas tran t_rise when v(clk)=half rise=1 td=t_in
  meas tran t_low when v(clk)=half fall=1 td=t_rise
  meas tran t_next when v(clk)=half rise=2 td=t_in
  let duty = 100*(t_low - t_rise)/(t_next - t_rise)
  let shift_delay = t_rise - t_in
  echo "clk_duty_n{$n}_pct = $&duty"
  echo "lvlshift_delay_n{$n}_s = $&shift_delay"

  * supply power over the same whole DIV periods
  meas tran i_ls avg i(VLS) from=t_div1 to=t_div5
  meas tran i_div avg i(VDIV) from=t_div1 to=t_div5
  let p_ls = -supply*i_ls
  let p_div = -supply*i_div
  echo "lvlshift_power_n{$n}_w = $&p_ls"
  echo "divider_power_n{$n}_w = $&p_div"
end
.endc
.end
