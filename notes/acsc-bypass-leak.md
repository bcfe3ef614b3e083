# ACSC bypass: VCTRL still followed VDD with the EA inputs shorted

With an NMOS-input error amplifier and a PMOS mirror load, the bypassed ACSC (EN = 0) still moved
VCTRL with the supply: in an AC run at tt (schematic, DCR and ring replaced by a resistive
stand-in) the EA output carried 1.4 times the VDD tone and the VIC cancelled part of it, so VDDI's
tone fell by 7 dB with the compensation nominally off. The output of that amplifier is referred to
VDD through the mirror, and the 1 kOhm-class switch that shorted the inputs left a 1 MHz
difference of 0.1 of VDD's tone across C_L. The fix is a PMOS-input pair with an NMOS mirror, so
the output is referred to VSS like the VIC gate, a wide input short, and a switch that holds the
output at the mirror diode in bypass and reset. In the same run VCTRL's tone with EN = 0 fell to
-30 dB of VDD's, and VDDI's bypassed tone rose to +0.8 dB of VDD's, the uncompensated figure.
