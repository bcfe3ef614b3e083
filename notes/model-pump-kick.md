# Model fit: the P-path delivers more charge than its DC current

The first fit took the P-path's UP and DN currents from DC sweeps (doorail/codes.py) and the
ring's K_vdd·R_eff from its curves. Single P-path pulses on the transistors at tt (model fit
decks, schematic) then moved the ring's phase by more than K_vdd·R_eff times the DC current times
the width: 1.81 times for a 0.25 ns UP pulse and 1.45 times for 2 ns at N = 15's code (ip 26),
and 1.9 to 2.4 times for DN and at N = 8. A 20 ns pulse settles near the DC currents, so the extra
charge comes as each switch closes: the source node of the UP switch sits at VDD while it is
open (the DN sink's drain at VSS), and the jump when it closes kicks the mirror's gate through
its overlap capacitance, which recovers in a few nanoseconds. A loop sized from the DC gain runs
at 1.5 to 2.3 times the intended g.

The ring model now carries a switch-on boost for each side: the current starts at (1 + a) times
its DC value and falls back with a time constant while the switch conducts. The fit reads a at
the weighted codes of ip(8) and ip(15) and one time constant per side from pulses of 0.25 to
2 ns, and card.loop_gain gives g with the boost. The ip(N) defaults must come from this gain.
