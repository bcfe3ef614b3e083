# Budget: the ACSC sets the random jitter

The first full budget (make budget, tt, extracted cell, loop from the tt card) read 7.98 ps, of
which the ACSC gave 7.7 ps. The ring itself gave 1.1 ps, as the loop at about 2 MHz removes most
of its flicker. The ACSC's noise current into VDDI peaks the output's phase noise at about
-85 dBc/Hz near 30 kHz, where the integral path's low gain leaves the loop little hold. At that
offset the largest parts are the 1/f noise of the high-ohmic poly resistor of LPF1 (3.3 nA/rtHz
into VDDI, the largest device) and the error amplifier's input pair and mirror (1.3 and
0.9 nA/rtHz each). The row (15 ps) is met, so no change was made. Not tried: a smaller R_L on a
larger C_L at the same corner, or a wider rhigh strip, to lower the largest part.
