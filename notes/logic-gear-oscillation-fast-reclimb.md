# Logic: a fast re-climb above the lock gear sustained a gear oscillation

To follow supply ramps, a run above the lock gear was allowed to climb again after 6 and then 12
cycles instead of the full threshold. At N = 8 from a start at 1.26 V and -40 degC (band 0) the
loop then swung by 25 codes with a period of about 26 cycles and never reached LOCK (model,
logic bench run ramp_n8 on the tt card).

Cause: a bang-bang half swing at that gear lasts about 13 cycles, so a re-climb within 12 cycles
raises the gear before each reversal halves it.

Fix: no early re-climb in a relock. In lock, above the lock gear, a run climbs again after 16
cycles, longer than any half swing seen, which is enough to follow the fastest ramp.
