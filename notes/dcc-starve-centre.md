# Duty corrector: balance point off the amplifier's range at ss

With a 0.5/1 um starve NMOS and a 4/0.26 um limiter, the starve gate voltage that gives 50 % (the balance point) was 0.78 V at tt but 1.0 V at ss (open-loop scratch runs, dcc alone, 50 % input through 50 ohm, schematic).
At ss and 256 MHz the gate then reached only 53.4 % at 1.1 V, so the corrector could not pull a 42 % input up by 8 %.
The limiter follows the bias current, which barely moves over the corners, while the starve device's current at a given gate voltage falls at ss and 125 C, so the balance point moves with the corner.
The starve NMOS is now 1/1 um, the switch NMOS 1.5 um and the limiter 3/0.26 um: the balance point is 0.50 V (ff), 0.57 V (tt) and 0.65 V (ss) at 256 MHz, and 1.1 V on the gate gives 67 % at ss.
The OTA moved to a PMOS input pair so its output reaches from about 0.1 V to 0.9 V around those points.
