* Constant-gm bias reference
.subckt bias VDD VSS EN IB_ACSC IB_PP IB_DCC

* enable inverse
XENINV en_b EN VDD VSS sg13g2_inv_1

* PMOS mirror
XMP1 gate_n gate_p VDD VDD sg13_lv_pmos w=12u l=1u ng=2 $ long L for mirror accuracy
XMP2 gate_p gate_p VDD VDD sg13_lv_pmos w=12u l=1u ng=2
XMP3 cascode gate_p VDD VDD sg13_lv_pmos w=12u l=1u ng=2

* NMOS pair, 1:4, cascoded like the outputs
XMN1 stack1 gate_n VSS VSS sg13_lv_nmos w=6u l=1u ng=1
XMN1C gate_n cascode stack1 VSS sg13_lv_nmos w=6u l=0.5u ng=1
XMN2 stack2 gate_n source VSS sg13_lv_nmos w=24u l=1u ng=4 $ K = 4 against R sets the gm of XMN1
XMN2C gate_p cascode stack2 VSS sg13_lv_nmos w=24u l=0.5u ng=4
XR source VSS VSS rppd w=1u l=16.5u $ sets gm for 20 uA at tt

* cascode bias
XMCB cascode cascode VSS VSS sg13_lv_nmos w=1.6u l=1u ng=1 $ narrow, so about 0.14 V across the bottom devices

* start-up
XMS1 kick en_b VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 $ weak pull-up, loses to XMS2
XMS2 kick gate_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMS3 gate_p kick gate_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ injects until the core conducts
XMS4 kick en_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* power-down clamps
XMOFFP gate_p EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMOFFN gate_n en_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMOFFC cascode en_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* output sinks, copies of the XMN1 stack
XMACSC stack_acsc gate_n VSS VSS sg13_lv_nmos w=6u l=1u ng=1
XMACSCC IB_ACSC cascode stack_acsc VSS sg13_lv_nmos w=6u l=0.5u ng=1
XMPP stack_pp gate_r VSS VSS sg13_lv_nmos w=6u l=1u ng=1 $ from the ratio leg, not the core
XMPPC IB_PP cascode stack_pp VSS sg13_lv_nmos w=6u l=0.5u ng=1
XMDCC stack_dcc gate_n VSS VSS sg13_lv_nmos w=6u l=1u ng=1
XMDCCC IB_DCC cascode stack_dcc VSS sg13_lv_nmos w=6u l=0.5u ng=1

* P-path ratio leg
* The loop gain per unit of core current falls 1.3 to 1.7 times from -40 to 125 degC and is
* 2.6 times lower with slow transistors than fast ones, so IB_PP is the core current scaled by
* an rhigh and rppd sum over rppd, a ratio that falls with heat, and the pair's narrow input
* fingers hold a higher threshold than its output's with slow transistors, which lifts ss
* against ff.
XMRS stack_rs gate_n VSS VSS sg13_lv_nmos w=6u l=1u ng=1 $ a copy of the core current, cascoded
XMRSC ratio_in cascode stack_rs VSS sg13_lv_nmos w=6u l=0.5u ng=1
XMRI ratio_in ratio_in deg_in VDD sg13_lv_pmos w=120u l=1u ng=800 $ 0.15 um fingers
XRHH VDD deg_mid VSS rhigh w=0.5u l=3.5u $ its share sets the temperature law
XRHP deg_mid deg_in VSS rppd w=0.5u l=5u $ and this share the resistor-corner spread
XMRO gate_r ratio_in deg_out VDD sg13_lv_pmos w=100u l=1u ng=4 $ 25 um fingers
XRP VDD deg_out VSS rppd w=1u l=36u $ IB_PP 22.6 uA at tt
XMRD stack_rd gate_r VSS VSS sg13_lv_nmos w=6u l=1u ng=1
XMRDC gate_r cascode stack_rd VSS sg13_lv_nmos w=6u l=0.5u ng=1
XROFFP ratio_in EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XROFFN gate_r en_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* wire loads
XWIREGATEN gate_n VSS cparasitic c=5f
XWIRECASCODE cascode VSS cparasitic c=5f
XWIREGATEP gate_p VSS cparasitic c=3f
XWIREGATER gate_r VSS cparasitic c=5f
XWIRERATIO ratio_in VSS cparasitic c=3f

.ends bias
