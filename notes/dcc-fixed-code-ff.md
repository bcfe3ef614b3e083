# Duty bench: tt codes held at ff overran the corrector

The first duty bench held the ring codes that give 256 and 480 MHz at tt at every corner. At ff (duty bench, schematic) the 480 MHz code ran the ring at 793 MHz, and the corrector's output dropped pulses and ran at 122 MHz.
Each of the two starved stages has a fixed edge of about 290 ps, set by its limiter, so its ramp does not finish within the 630 ps half period at 793 MHz; the stated input range of the corrector is the level shifter's, 190 to 700 MHz.
The bench now takes, at each corner, the codes that give about 256 and 480 MHz there, as the locked loop would set them, from band and fine scans of dco and lvlshift at that corner.
The corrector has not been run between 480 and 793 MHz, so its upper limit within that span is not known.
