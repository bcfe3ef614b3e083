# Model bench: the static code is a few codes from where the loop locks

Preloaded with the code from the card's static equations for N x 32 MHz, the loop locked 2 to 5
codes away from it (model, tt card: N = 15 at 746 against 743, N = 8 at 1094 against 1102), so a
phase step from that preload measured a small frequency error as well, and a hop between such
entries found BB one-sided for 30 cycles at 18 ps of phase error.

Cause: the P-path's UP and DN currents differ, so each PFD reset pulse leaves charge on VDDI and
the loop holds a slightly different code from the static one; the offset differs with ip(N).

Fix: the model bench first hops to each N and reads the code that the loop holds once locked.
The bandwidth and relock runs start from those codes, as the table would hold them, and the
phase step of one output period plus 1 ns is applied to REF once the loop is locked.
