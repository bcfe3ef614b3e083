# Model: LOCK after a hop into the lowest bands came late on one fit in two

At ff, N = 8 locks in band 0, where one fine code moves f by about 0.02 %. In the relock runs of
the model bench the hop 15 to 8 raised LOCK 1.06 us after the release on one fit of the ff card
and not within 2.4 us on another fit of the same cell, whose parameters differ in the fifth
digit (the extraction lists its capacitors in another order from one build to the next). The
same split showed in the runs of 88a84b1 and 2f16970.

Cause: the restart's phase error of up to an output period settles through the P-path in 16 to
30 cycles at ip(8) = 4, and BB stays one-sided throughout, so the integral path walked the code
one to two codes the wrong way in the hop gear of 1/16 LSB a cycle. Walking back takes 16
cycles a code, and where the loop's equilibrium lies near the far edge of a code the one-sided
runs outlast the 16-cycle LOCK windows after a hop, or pass the climb threshold and overshoot.
Whether they do depends on where the equilibrium falls within a code, so a change in the fifth
digit of the card decided the row.

Tried: the lock and hop gears at 1/8 LSB (2.06 us and more at ff, and the ss loop at N = 15
no longer locked); the same in bands 0 to 2 only (ss did not lock); holding the code after a
hop until BB first reverses or the run climbs (ff 1.06 us, but tt 2.44 us, because a hold until
the climb threshold also keeps a code that is truly off); the same with the band's gears
(step_overshoot at tt read 3 LSB).

Fix: after a hop the code holds for up to 12 cycles, or until BB first reverses (HOLD_CYCLES in
the integral path). LOCK after a hop then reads 1.81 / 1.81 / 1.06 us at tt / ss / ff on both
fits of every corner (model bench scenarios on the cards of the two runs). An 8-cycle hold left
the ss loop at N = 15 without LOCK. The hold costs the stale-entry relock about 0.16 us at ff
(2.02 against 1.86 us) and raises the phase-step overshoot at ss from 4 to 6 LSB to 12 to 17 LSB;
both rows were missed before at other corners and stay in signoff/pending.
