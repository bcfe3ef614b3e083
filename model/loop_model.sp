* Loop model

* run settings: N - 8, the entry to preload, ring start and REF's shift after release
.param vdd=1.2 n_index=7 band=11 fine=510 ip=32
.param phase0=0 vddi0=0.753 ref_delay=10n ref_shift=0 shift_time=1 stop=3.2u max_step=10p
.param ref_period={1/32e6}

* code bits of an integer
.func bit(x, weight) {floor(x/weight) - 2*floor(x/(2*weight))}

* ring card, divider and phase detector
.include ring_plan_tt.sp
.include divider_logic.sp
.include pfd_logic.sp

* supply
VDD VDD 0 {vdd}

* reference through 50 ohm, 50 ps edges
Vref_early REF_EARLY 0 pulse(0 {vdd} {ref_delay} 50p 50p {ref_period/2-50p} {ref_period})
Vref_late REF_LATE 0 pulse(0 {vdd} {ref_delay+ref_shift} 50p 50p {ref_period/2-50p} {ref_period})

* delay REF's edges by ref_shift from shift_time on; both trains are low there
Bref REF_SOURCE 0 V=time < {shift_time} ? v(REF_EARLY) : v(REF_LATE)
Rref REF_SOURCE REF_A 50
Cref REF_A 0 10f

* ring on VDDI with DCR and P-path
Nring VDD 0 VDDI OUT PH
+ BANDB14_A BANDB13_A BANDB12_A BANDB11_A BANDB10_A BANDB9_A BANDB8_A BANDB7_A BANDB6_A BANDB5_A
+ BANDB4_A BANDB3_A BANDB2_A BANDB1_A BANDB0_A
+ FINEB9_A FINEB8_A FINEB7_A FINEB6_A FINEB5_A FINEB4_A FINEB3_A FINEB2_A FINEB1_A FINEB0_A
+ IPB5_A IPB4_A IPB3_A IPB2_A IPB1_A IPB0_A
+ UPB_A DN_A ring_fit

* square the ring and the reference into logic
aclock [OUT REF_A] [CLK REF] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* divider and phase detector
xdivider CLK DIV_P2 DIV_P1 DIV_P0 RSTB DIV divider_logic
xpfd REF DIV RSTB UP UPB DN DNB BB pfd_logic

* logic: release rst_n half a cycle after the first REF edge, then write the entry
Vrst RST_N_A 0 pwl(0 0 {ref_delay+ref_period/2} 0 {ref_delay+ref_period/2+50p} {vdd})
Vwrite TABLE_WRITE_A 0 pwl(0 0 {ref_delay+3.5*ref_period} 0 {ref_delay+3.5*ref_period+50p} {vdd}
+ {ref_delay+6.5*ref_period} {vdd} {ref_delay+6.5*ref_period+50p} 0)
VN_REQ3 N_REQ3_A 0 {vdd}
VN_REQ2 N_REQ2_A 0 {vdd*bit(n_index, 4)}
VN_REQ1 N_REQ1_A 0 {vdd*bit(n_index, 2)}
VN_REQ0 N_REQ0_A 0 {vdd*bit(n_index, 1)}
VTABLE_BAND3 TABLE_BAND3_A 0 {vdd*bit(band, 8)}
VTABLE_BAND2 TABLE_BAND2_A 0 {vdd*bit(band, 4)}
VTABLE_BAND1 TABLE_BAND1_A 0 {vdd*bit(band, 2)}
VTABLE_BAND0 TABLE_BAND0_A 0 {vdd*bit(band, 1)}
VTABLE_FINE9 TABLE_FINE9_A 0 {vdd*bit(fine, 512)}
VTABLE_FINE8 TABLE_FINE8_A 0 {vdd*bit(fine, 256)}
VTABLE_FINE7 TABLE_FINE7_A 0 {vdd*bit(fine, 128)}
VTABLE_FINE6 TABLE_FINE6_A 0 {vdd*bit(fine, 64)}
VTABLE_FINE5 TABLE_FINE5_A 0 {vdd*bit(fine, 32)}
VTABLE_FINE4 TABLE_FINE4_A 0 {vdd*bit(fine, 16)}
VTABLE_FINE3 TABLE_FINE3_A 0 {vdd*bit(fine, 8)}
VTABLE_FINE2 TABLE_FINE2_A 0 {vdd*bit(fine, 4)}
VTABLE_FINE1 TABLE_FINE1_A 0 {vdd*bit(fine, 2)}
VTABLE_FINE0 TABLE_FINE0_A 0 {vdd*bit(fine, 1)}
VTABLE_IP5 TABLE_IP5_A 0 {vdd*bit(ip, 32)}
VTABLE_IP4 TABLE_IP4_A 0 {vdd*bit(ip, 16)}
VTABLE_IP3 TABLE_IP3_A 0 {vdd*bit(ip, 8)}
VTABLE_IP2 TABLE_IP2_A 0 {vdd*bit(ip, 4)}
VTABLE_IP1 TABLE_IP1_A 0 {vdd*bit(ip, 2)}
VTABLE_IP0 TABLE_IP0_A 0 {vdd*bit(ip, 1)}
alogic_in [RST_N_A TABLE_WRITE_A N_REQ3_A N_REQ2_A N_REQ1_A N_REQ0_A
+ TABLE_BAND3_A TABLE_BAND2_A TABLE_BAND1_A TABLE_BAND0_A TABLE_FINE9_A TABLE_FINE8_A TABLE_FINE7_A
+ TABLE_FINE6_A TABLE_FINE5_A TABLE_FINE4_A TABLE_FINE3_A TABLE_FINE2_A TABLE_FINE1_A TABLE_FINE0_A
+ TABLE_IP5_A TABLE_IP4_A TABLE_IP3_A TABLE_IP2_A TABLE_IP1_A TABLE_IP0_A]
+ [RST_N TABLE_WRITE N_REQ3 N_REQ2 N_REQ1 N_REQ0 TABLE_BAND3 TABLE_BAND2 TABLE_BAND1 TABLE_BAND0
+ TABLE_FINE9 TABLE_FINE8 TABLE_FINE7 TABLE_FINE6 TABLE_FINE5 TABLE_FINE4 TABLE_FINE3 TABLE_FINE2
+ TABLE_FINE1 TABLE_FINE0 TABLE_IP5 TABLE_IP4 TABLE_IP3 TABLE_IP2 TABLE_IP1 TABLE_IP0] logic_in

* in[28:0] = ip fine band write n_req div bb rst_n ref, MSB first
alogic [TABLE_IP5 TABLE_IP4 TABLE_IP3 TABLE_IP2 TABLE_IP1 TABLE_IP0 TABLE_FINE9 TABLE_FINE8
+ TABLE_FINE7 TABLE_FINE6 TABLE_FINE5 TABLE_FINE4 TABLE_FINE3 TABLE_FINE2 TABLE_FINE1 TABLE_FINE0
+ TABLE_BAND3 TABLE_BAND2 TABLE_BAND1 TABLE_BAND0 TABLE_WRITE N_REQ3 N_REQ2 N_REQ1 N_REQ0 DIV BB
+ RST_N REF]
+ [CAL_FAIL LOCK BIAS_EN DCC_EN ACSC_EN ACSC_RST DIV_P2 DIV_P1 DIV_P0 RSTB
+ IPB5 IPB4 IPB3 IPB2 IPB1 IPB0 FINEB9 FINEB8 FINEB7 FINEB6 FINEB5 FINEB4 FINEB3 FINEB2 FINEB1
+ FINEB0 BANDB14 BANDB13 BANDB12 BANDB11 BANDB10 BANDB9 BANDB8 BANDB7 BANDB6 BANDB5 BANDB4 BANDB3
+ BANDB2 BANDB1 BANDB0] logic
.model logic d_cosim(simulation="build/model/doorail_cosim.so" delay=100p)

* drive the ring's code pins
acodes [BANDB14 BANDB13 BANDB12 BANDB11 BANDB10 BANDB9 BANDB8 BANDB7 BANDB6 BANDB5 BANDB4 BANDB3
+ BANDB2 BANDB1 BANDB0 FINEB9 FINEB8 FINEB7 FINEB6 FINEB5 FINEB4 FINEB3 FINEB2 FINEB1 FINEB0 IPB5
+ IPB4 IPB3 IPB2 IPB1 IPB0 UPB DN]
+ [BANDB14_A BANDB13_A BANDB12_A BANDB11_A BANDB10_A BANDB9_A BANDB8_A BANDB7_A BANDB6_A BANDB5_A
+ BANDB4_A BANDB3_A BANDB2_A BANDB1_A BANDB0_A FINEB9_A FINEB8_A FINEB7_A FINEB6_A FINEB5_A FINEB4_A
+ FINEB3_A FINEB2_A FINEB1_A FINEB0_A IPB5_A IPB4_A IPB3_A IPB2_A IPB1_A IPB0_A UPB_A DN_A]
+ logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p input_load=0)

* probes at the PFD inputs and the fine code
aprobe [REF DIV UP DN BB RSTB] [REF_P DIV_P UP_P DN_P BB_P RSTB_P] logic_out
Bfine FINE 0 V=512*(1-v(FINEB9_A)/{vdd}) + 256*(1-v(FINEB8_A)/{vdd}) + 128*(1-v(FINEB7_A)/{vdd}) +
+ 64*(1-v(FINEB6_A)/{vdd}) + 32*(1-v(FINEB5_A)/{vdd}) + 16*(1-v(FINEB4_A)/{vdd}) +
+ 8*(1-v(FINEB3_A)/{vdd}) + 4*(1-v(FINEB2_A)/{vdd}) + 2*(1-v(FINEB1_A)/{vdd}) +
+ 1*(1-v(FINEB0_A)/{vdd})

* start the phase integrator from initial conditions
.ic v(VDDI)={vddi0} v(PH)={phase0}
.options method=trap reltol=1e-4
.tran 10p {stop} 0 {max_step} uic

.control
pre_osdi build/model/ring.osdi
set num_threads=1
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata loop_model.txt v(REF_P) v(DIV_P) v(UP_P) v(DN_P) v(BB_P) v(RSTB_P) v(VDDI) v(FINE) v(PH)
.endc

.end
