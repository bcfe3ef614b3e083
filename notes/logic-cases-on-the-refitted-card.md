# Logic bench: cases that start at a fixed time on a refitted card

## Failure
The tt card was refitted after the ACSC's VIC current was halved and the base row shrunk. On the
new card the logic bench misses two cases that passed before: the supply and temperature ramp at
N = 8 finds LOCK low when its ramp starts at 9.5 µs, and the band-boundary wobble finds LOCK low
when its wobble starts at 38 µs. The relock after a supply and temperature move reads 5436 ps 2 µs
after the hop, against 1340 ps on the earlier card.

## Cause
The two cases start their stimulus at a fixed time chosen on the earlier card, and on the new
card LOCK has not yet risen in those runs by then. Why their lock takes longer there was not
traced. The relock case is the drift law's residual, which moves with the card's supply and
temperature terms.

## Fix
Not yet made. The two cases should start their stimulus from the time LOCK rises in their own
run, not from a fixed time. The logic_bench row stands in the pending list with the three misses.
