# Model bench: the settle run at ss ended before N = 15 had locked

The model bench finds the code that the loop holds at N = 8 and 15 from a settle run, which locks
at the other N, hops to N from the card's static code and holds N. The relock, bandwidth and
phase-step runs start from the code read over the last microsecond of that run. On the card fitted
at ss on the sorted extraction of the oscillator cell, N = 15 locks in band 10 at fine 3325, where
one code is 0.0013 % of f, and the static code lay 56 codes (0.08 %) below it. BB stayed high for
30 cycles with the P-path holding about 100 ps, the gear climbed and overshot to 3495, and the loop
swung about the code for some microseconds. LOCK rose 7.9 us after the hop, past the 6 us that the
run held N, so the bench took the static code as the stored entry. Every relock 8 to 15 then
started 0.08 % off and LOCK after the hop read 2.41 us against 2 us (model bench at ss on the
change that sorted the extraction's capacitors).

A 5 ps time step instead of 20 ps did not lock the run within 6 us either, so the model's edge
timing is not the cause.

Fix: the settle run holds N for 14 us (SETTLE_TIME in model/runs.py). The same card then reads the
held code 3325, and the relock runs from it raise LOCK 1.06 and 1.81 us after the release at ss,
as at tt and ff. The slow relock from a code 0.08 % off is the behaviour that the row relock_stale
judges from 0.5 %, which stays in signoff/pending.
