# Model: stale entries in N's own band put the reference far from 32 MHz

A stale entry near the top or bottom of a band is set by choosing the reference, so that N's true
frequency lies 0.5, 2 or 3 % from the entry's frequency on the card. With the entry in the band
that N uses at 32 MHz, the tt card gave references from 28.5 to 40.7 MHz: N = 8 uses band 1
(229.8 to 320.2 MHz), whose fine code 3900 runs at about 316 MHz, so the reference came to
39.7 MHz, and the loop gain and the logic's windows were no longer those of 32 MHz.

Fix: the entry's band is the band N uses at 32 MHz or one of its two neighbours, whichever puts
the entry's fine code nearest N × 32 MHz. On the tt card the references then lie from 28.5 to
32.9 MHz. The top entries fall in band 0 at N = 8 and band 4 at N = 15, where 480 MHz sits just
below the band's top, and the bottom entries stay in bands 1 and 5.
