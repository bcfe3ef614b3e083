# ACSC follower: the mirrored sink set the input noise

The first follower was biased by an NMOS sink mirrored 16:1 from a 20 uA diode. A .noise run at
tt (schematic, loop broken at the follower gate) put the ACSC's noise referred to VRDDI at
51 nV/rtHz at 1 MHz, and replacing the sink with an ideal source cut the follower node's noise
from 36 to 9 nV/rtHz: the mirror multiplied the reference diode's noise by 16. An RC filter on
the mirror gate (500 kOhm, 2 pF) left 22 nV/rtHz, now from the filter resistor's own noise
through the sink's 3 mS. The fix is a plain rppd load of 1.7 kOhm on the follower: the loop
gain drops by about 2 dB, and the noise referred to VRDDI falls to 23 nV/rtHz in the same run.
