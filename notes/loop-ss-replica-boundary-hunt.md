# Loop: at ss the N = 15 lock point sat on a replica boundary

With the drawn cell the loop at ss and N = 15 locks in band 10 near fine code 3327, one code
below 13 x 256. The replica DCR copied FINEB11 to FINEB8 from the live code, so every swing of
the limit cycle across 3328 switched two replica units, and the ACSC residual of each switch
(time constant 0.56 us on the ss card) moved the frequency for many cycles. BB then ran
one-sided for 30 to 40 cycles, past the climb threshold of 26, the gear climbed, the code
overshot by 90 to 190 codes and the loop hunted for the whole 9 us settling run without LOCK
(model bench, ss card fitted on the extracted cell). A shorter time step (4 ps against 20 ps)
gave the same hunt, and the same run with the replica's fine bits left out of the card
(replica_bits = 0) locked with BB runs of one or two cycles.

Fix: the replica's four copied fine bits have their own gate lines (REPB11 to REPB8) in the
cell, and the logic drives them from a held copy of the upper fine bits. The copy follows the
live code while the ACSC is in reset (start-up, search, hops that change the band or the copy,
band steps) and is refreshed without a reset once the live code lies more than 128 codes outside
the copy's 256-code span. The same settling run then locks 4.4 us after the hop at fine 3327.
