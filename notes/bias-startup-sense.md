# Bias: start-up injector left partly on

The start-up circuit pulls a sense node up through a weak PMOS and lets the core's NMOS gate pull it down; while the node is high, an NMOS from the PMOS gate to the NMOS gate injects current. With a 0.3u/4u pull-up against a 1u/0.5u sense device, the operating point at tt (schematic, core resistor 18 um and 20 um long) left the sense node at 0.34 and 0.53 V, at or above the 0.35 V NMOS gate, so the injector still conducted and shifted the three outputs; a 0.3u/10u pull-up against a 4u/0.13u sense device still left 0.24 to 0.36 V. The sense device works at only 0.36 V of gate voltage, far weaker than the hand estimate. The fix is a 0.15u/20u pull-up and a 4u/0.13u sense device: the sense node now sits at 11 mV at tt, and the injector is off with 0.36 V of margin.
