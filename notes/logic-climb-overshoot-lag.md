# Logic: a gear climb overshoots by the loop's lag

With the hop gear at 1/16 LSB and a climb that doubles the gear every cycle once a one-sided BB
run passes the threshold, a hop onto an entry a few codes off ran the code far past its value:
at N = 15, tt, from a code 3 codes below the loop's lock point the code climbed from 743 to 775
and rang for another 40 cycles, so LOCK did not rise within the 3 us stay (model, the relock
scenario on the tt card).

Cause: a reversal reaches the accumulator about four cycles after the code has crossed its
value, two for the phase error to turn and two through the BB sample and the code register.
By then the doubling gear has taken four more, larger steps.

Fix: in a relock, the first reversal after a climb out of the lock gear takes the code back to
where it stood four cycles earlier and quarters the gear it had then; later reversals halve it.
BB is sampled once, on REF's falling edge, which takes one cycle off the lag. The same code then
settles within 15 cycles of the first reversal.
