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
XMPP stack_pp gate_n VSS VSS sg13_lv_nmos w=6u l=1u ng=1
XMPPC IB_PP cascode stack_pp VSS sg13_lv_nmos w=6u l=0.5u ng=1
XMDCC stack_dcc gate_n VSS VSS sg13_lv_nmos w=6u l=1u ng=1
XMDCCC IB_DCC cascode stack_dcc VSS sg13_lv_nmos w=6u l=0.5u ng=1

* wire loads
XWIREGATEN gate_n VSS cparasitic c=5f
XWIRECASCODE cascode VSS cparasitic c=5f
XWIREGATEP gate_p VSS cparasitic c=3f

.ends bias
