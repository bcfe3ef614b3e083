# Logic bench: cases that started at a fixed time on a refitted card

## Failure
The tt card was refitted after the ACSC's VIC current was halved and the base row shrunk. On the
new card the logic bench missed three cases that assume the loop is locked when their stimulus
starts. The supply and temperature ramp at N = 8 began at 9 µs and LOCK rose at 9.51 µs. The
band-boundary wobble began at 9 µs and LOCK rose at 38.06 µs, during the wobble. The relock after a
supply and temperature move began its move at 8 µs, and N = 8 never declared LOCK before its hop at
28 µs. No entry followed the move, so N = 15 loaded the code stored at 1.2 V and 27 °C and read
5436 ps 2 µs after the hop (model, logic bench).

## Cause
Cold start did not slow down. It takes 18.44 µs at N = 8 and 20.19 µs at N = 15 on the present
card, against 22.44 and 22.19 µs on the earlier one and the 30 µs of the cold start row.

The three cases start from a preloaded entry in the hop gear. LOCK needs four whole count windows
(4 µs) in the lock gear, and the gear comes down from the hop gear by one step at each BB reversal.
The bench writes the ip(N) code nearest g = 0.3 on its card, which at N = 8 is code 2 (g = 0.25) on
the present card against code 3 (g = 0.29) on the earlier one. With the weaker P-path the first BB
runs after the release are 18 to 36 cycles long. In a rerun of the ramp case with STATUS read back,
the gear reached the lock gear at 4.85 µs, 3.4 µs after the release, and LOCK followed at 9.51 µs.
A stimulus at 9 µs leaves no margin for this, and the relock case, whose N = 8 start reaches LOCK
at 9.64 µs when nothing moves, had none either.

The wobble case presets the tracking threshold plus half the code swing of 5 mV, which is fine 264
on this card against 272 on the earlier one, so it lies only 8 codes above the replica's bit
boundary at 256. The start takes the code down to 211 to 236, the ACSC residual brings it back up
across 256, the kick described in the note on the replica boundary follows, and the code wanders
up to 290 or 300 before it settles near 275. LOCK waits until the code stays within 8 codes over
four windows and rises at 14.72 µs with the supply still, or at 17.77 µs with the quicker gear
climb described below.

## Fix
Each of the three cases now starts its stimulus 1 µs (IN_LOCK in the bench) after LOCK first rises
in its own run. The ramps and the wobble take VDD and TEMP from behavioural sources that play the
waveform against a timer started by LOCK's first rise, so a single run serves, and the run stops
when the waveform has ended. The relock case needs its hop at a known time, so a first pass runs
N = 8 up to LOCK, and the second pass moves supply and temperature over 12 µs from 1 µs after LOCK
and hops 8 µs after the move. The names, checks and limits of the cases are unchanged.

With the fix and the quicker gear climb after a hop (see the note on the drift law's residual),
every case of the logic bench passes. The ramp at N = 8 holds LOCK with no cycle slip (worst phase
error 8159 ps during the ramp), the wobble makes its one band step with LOCK held, and the relock
reads 122 ps 2 µs after the hop, against 276 ps with the stimulus fix alone. These figures come
from the logic bench through `signoff sim` on the committed sources, model on the tt card.

Note that the wobble's band step comes 3.1 µs after the wobble starts, when the falling code
crosses 256 again. By then the supply alone has moved the code about 50 codes, but it falls about
90 codes further within 0.8 µs and passes the threshold at 128, which is the replica boundary
kick. The kick therefore still decides when a tracking step happens near a multiple of 256.
