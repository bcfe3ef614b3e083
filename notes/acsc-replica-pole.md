# ACSC loop: the replica node's pole cut the phase margin to 15 degrees

When the DCR became cells of a short switch and a long PMOS resistor, the replica node gained
enough capacitance to put a pole near 200 MHz in the path from VCTRL to VRDDI (41 degrees of lag
at 200 MHz in an AC run at tt, schematic, loop broken at the follower gate). With the error
amplifier's pole at 17 MHz the loop crossed over near 200 MHz, and the phase margin fell from
36-40 degrees to 15 degrees at tt and 14 at ss. A 0.38 pF MIM cap on the EA output lowers its
pole to 6.1 MHz (7.5 at ss, 6.6 at ff) and the crossover to 94 MHz, for a phase margin of 47,
43 and 51 degrees; the loop gain at 1 MHz stays at 22.7 dB at tt. The pole is now under the
plan's 20 MHz target, above its 5 MHz floor.
