# Model: phase steps overshoot and stale entries relock late with the hop gear of 1 LSB

The model bench's rows step_overshoot, relock_stale and lock_after_hop miss their limits at tt
with the logic whose hop gear resets to 1 LSB a cycle (GEARS hop field 8), whose gear doubles
after a one-sided BB run of 32 cycles (16 before the first reversal), and whose LOCK needs four
32-cycle windows (model, the model bench at tt through signoff sim on the work tree of c8d45c4
with these rows added, card fitted in the same run):

| figure | tt | limit |
|---|---|---|
| step_overshoot_lsb, worst of N = 8 and 15, both signs | 20.5 LSB (12 to 20.5) | at most 2 |
| step_settle_us | 0.44 µs | |
| relock_stale_us, worst of eight runs | 3.07 µs, run length (1.26 to 3.07) | at most 2 |
| relock_stale_2pct_us and relock_stale_3pct_us | 3.34 and 3.37 µs, run lengths | |
| lock_after_hop_us, worse hop of four runs | 2.56 µs, lower bound | at most 2 |

Cause, phase step: at N = 8 the code climbs 1 LSB a cycle for about ten cycles while the P-path
alone brings the error through zero, and the lock gear then takes 2 µs to bring it back (R20).

Cause, stale entry: the P-path holds the phase 500 to 600 ps off for 40 to 50 cycles while the
gear climbs (R28). At N = 15, where 0.5 % is about 160 codes, one run settles after 2.33 µs and
one is still walking when it ends. In the other two, whose true code lies past the tracking
threshold, the code walks on to the end of the band and steps the band there, landing 1.2 and
2.6 ns off (R30). The N = 8 runs settle in 1.26 to 2.10 µs.

Cause, LOCK: four 32-cycle windows take 4 µs from the release, so LOCK does not rise within the
2.5 µs that each stay leaves (R29).

Fix: the logic changes of the amended plan, which were not yet in the logic that this run built:
a hop gear of 1/16 LSB a cycle, a per-N climb threshold, a band step at the tracking threshold
during a relock, and shorter LOCK windows after a hop. The 2 and 3 % figures need the frequency
counter of R28 as well.
