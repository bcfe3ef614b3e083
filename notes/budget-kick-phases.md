# Budget: kicks that stood at the same phases

The first kick transient placed 32 kicks at phases k/32 of the nominal 480 MHz cycle, five cycles
apart. The ring ran at 480.96 MHz (extracted cell, code from the tt card), so each interval of
five nominal cycles advanced the phase by about 0.01 cycle less than planned and the kicks fell
in pairs on 16 phases, half of the cycle left without a point. The phases now step by the golden
ratio of a cycle, which spreads any number of kicks over the cycle whatever the ring's period,
and each kick's phase is read from the ring's own edges around it.
