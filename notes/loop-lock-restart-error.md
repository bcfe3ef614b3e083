# Loop: the lock figure follows the restart error, and at ff N = 8 a large one misses it

The loop bench's whole-IP decks were to start 93 ns sooner: REF at 2 ns instead of 5 ns through the logic's start-up and one slow edge before the release instead of two, which puts the release at 80 ns instead of 173 ns.
VDDI has settled within 20 ns of the start in both decks at tt (0.5564 V at N = 8, 0.6688 V at N = 15), and the change cut the two tt decks from 20.4 and 27.7 to 13.4 and 21.2 CPU-minutes (scratch runs beside the loop bench, schematic).
It also moved the first phase error, because the divider restarts wherever the ring stands at the release: at tt N = 8 went from 893 ps to 3014 ps and N = 15 from 2288 ps to 906 ps.
The settling run on the model then read a lock error of 140.4 ps instead of 100.4 ps.

The lock figure depends on that first error, which is the 1 ns step plus a restart error of up to one output period.
Settling runs of the loop bench on the fitted cards, started from set first errors (model, cards fitted by the model bench at each corner):

| corner | N | first error 1 ns | 3 ns | 5 ns |
|---|---|---|---|---|
| tt | 8 | 100.4 ps | 140.4 ps | 170.4 ps |
| tt | 15 | 28.6 ps | 39.3 ps | 53.3 ps |
| ss | 8 | 36.5 ps | 58.8 ps | 67.8 ps |
| ss | 15 | 43.0 ps | 87.1 ps | 147.0 ps |
| ff | 8 | 151.8 ps | 201.8 ps | 251.8 ps |
| ff | 15 | 51.8 ps | 71.8 ps | 91.8 ps |

Cause: a large first error holds BB on one side for many cycles, so the integral path carries the fine code past its locked value, and the lock gear brings it back slowly, while the P-path holds the phase error that the offset needs.
At ff N = 8, where the loop gain is highest, the residual over cycles 20 to 40 passes 200 ps once the first error passes about 3 ns.
The bench's ff run passes (61.8 ps in the clean-clone runs of 0b22758 and d1d7980, first error -173 ps in both) because its restart error nearly cancels the step there.

Fix: not made yet. The shorter start-up was not kept, so the decks and their first errors stay as in the runs that the README quotes.
The logic's gear after a long one-sided BB run is the place to look: the integral overshoot after a hop, and not the release timing, sets this residual.
