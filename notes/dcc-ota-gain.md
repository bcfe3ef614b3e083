# Duty corrector: OTA systematic offset

The first PMOS-input OTA, with a 4/4 um NMOS mirror, settled the loop at 49.29 % (scratch closed-loop run, dcc alone, 480 MHz, 44 % input through 50 ohm, tt, schematic) with the sense node 9.3 mV below the reference on average.
A DC sweep of the OTA alone gave a gain of only 45, and its mirror gate sat at 0.23 V while the output (the starve gate) sat at 0.59 V; that difference over the gain is the offset.
A narrow 0.6/8 um mirror lifted its gate to 0.40 V and the gain to about 100, and the same run settled at 49.97 % with the sense node 1.7 mV below the reference. The mirror is now 0.3/4 um, of the same shape, for the loop's phase; a DC sweep of that OTA alone (tt, 1 uA tail) gives the same gain, about 100, with its gate at 0.41 V.
