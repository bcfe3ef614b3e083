# Logic: at ss, N = 15 sits in band 12, where one fine code is too small a step

At ss, 480 MHz needs band 12, where one fine code is 0.0013 % of f, against 0.003 % at tt (band 5)
and 0.006 % at ff (band 2). In the model bench at ss (card fitted in the same run):
- after a REF phase step of one output period plus 1 ns in lock, BB stays one-sided for 25 to 47
  cycles, longer than the climb threshold of N = 15 (26 cycles), so the gear climbs and the fine
  code runs 95 and 97 codes past its value (row step_overshoot, at most 2);
- after a hop to N = 15, LOCK does not rise within 2.4 µs of the release (row lock_after_hop);
- a relock from an entry 0.5 % off, 400 to 640 codes there, takes up to 2.3 µs (row
  relock_stale).

Cause: the lock gear of 1/16 LSB a cycle and the LOCK window's code span of 8 codes are fixed in
fine codes, so in band 12 the limit cycle is four times slower in frequency than in band 5 and
its runs are long. A climb in lock goes up to 64 LSB a cycle there, which the fastest supply and
temperature ramp needs at tt in band 9.

Tried: a threshold of 40 cycles at N = 15 (still 67 and 126 codes past, as the runs reach 47);
the band's relock top in lock (the supply and temperature ramp at N = 15 then loses LOCK at band
9, a case that passed before). Not tried yet: a lock gear, a LOCK code span and a climb
threshold that follow the band's conductance as the top gear does, so that each is the same share
of f in every band.
