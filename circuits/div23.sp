* TSPC divide-by-2/3 cell
.subckt div23 VDD VSS CLK MODIN P MODOUT OUT

* input inverters
XMIP MODINB MODIN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN MODINB MODIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XQBP OUTB OUT VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XQBN OUTB OUT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* OUT and MODOUT are the output nodes of the two flip-flops and float while CLK is low.
* The divider's reset devices hold them there.

* output flip-flop, next OUT = not (OUT or MODOUT and P)
XA1P1 A1T OUT VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ three in series
XA1P2 A1M MODOUT A1T VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XA1P3 A1M P A1T VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XA1P4 A1 CLK A1M VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ clocked device next to the node
XA1N1 A1 OUT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small, loads OUT
XA1N2 A1 MODOUT A1S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XA1N3 A1S P VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XB1P B1 CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XB1N1 B1 A1 B1S VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ discharges B1 before OUT moves
XB1N2 B1S CLK VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XQP OUT B1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ drives the next cell's clock
XQN1 OUT CLK QS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XQN2 QS B1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1

* modulus flip-flop, next MODOUT = MODIN and OUT
XA2P1 A2T MODINB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 $ three in series
XA2P2 A2M OUTB A2T VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XA2P3 A2 CLK A2M VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XA2N1 A2 MODINB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XA2N2 A2 OUTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XB2P B2 CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XB2N1 B2 A2 B2S VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XB2N2 B2S CLK VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMP MODOUT B2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN1 MODOUT CLK MS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMN2 MS B2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1

* wire loads
XC1 OUT VSS cparasitic c=1f
XC2 MODOUT VSS cparasitic c=1f
.ends div23
