# Oscillator cell: the ACSC loop oscillated in the lowest band

With the equal-row DCR the replica at band 0, fine 0 is its base row alone (43 units). A VDD step
of 10 mV with VDDI held (ring stopped, ACSC enabled, schematic) left VCTRL oscillating at about
9 MHz with 0.38 V peak to peak at tt and 0.16 V at ff, and the first characterisation run at tt
showed the same oscillation starting by itself. At ss the replica saturates there (VRDDI 0.59 V)
and the loop was stable.

Cause: the replica's resistance at band 0, fine 0 is about ten times that of the top band. The
loop gain R_R·G_m·A0 rises with it and the replica node's pole falls with it, so the crossover
passes that pole. The upper bands, where the compensation is needed at 1 MHz, have ample margin.

Fix: a shunt of about 2 kOhm (rppd) in series with about 5 pF (MOS) on VRDDI. Above about
16 MHz it holds the node impedance near 2 kOhm in the low bands, and at 1 MHz its 30 kOhm leaves
the replica alone. The same step now decays without ringing at tt, ss and ff in band 0, fine 0,
and the response at band 12 is unchanged (29.7 mV peak to peak in both runs).
