# Duty corrector: limiter bypassed by charge sharing

The first starved stage had its PMOS current limiter on the supply side of the switching PMOS. In an open-loop scratch run (dcc alone, 480 MHz, 50 % input through 50 ohm, tt, schematic, starve gate at 0.6 V) the fixed edge of the first stage came 41 ps after the input while the starved edge came 306 ps after, so the stage could only lengthen one phase and had no centre.
While the switch is off, the node between limiter and switch charges to VDD; when the switch turns on, that charge jumps onto the output node, which carries it past mid-supply before the limiter's current matters.
The limiter now sits between the switch and the output, so the node it feeds is only the output, and the fixed edge is set by the limiter current (about 290 ps in the same run).
