# Logic: the supply and temperature ramps lost lock

With loss of lock on a one-sided BB run of 60 cycles (R26), the ramp cases (1.26 to 1.14 V and
-40 to 125 degC in 60 us, which moves f by 56 % at N = 8 and 41 % at N = 15 at a fixed code)
lost LOCK once each, and at N = 15 the code then sat on the rail of band 7 with a cycle slip and
15.6 ns of phase error (model, logic bench runs ramp_n8 and ramp_n15 on the tt card).

Causes and fixes:
- After each reversal the gear waited the full climb threshold again. In lock, above the lock
  gear, it now climbs again after 16 cycles.
- The ramp asks 2.5 to 6 fine codes a cycle at N = 8 and up to 25 at N = 15 in band 9, where one
  code is a smaller share of f. In lock the top gear follows the band as in a relock, and a run
  that lasts 16 cycles at that top may climb one gear more. Letting every climb in lock reach 64
  LSB a cycle made the N = 8 tracking step swing 1.08 % in one cycle.
- The retract of a relock pulled the code back against the ramp. It now acts only while LOCK is
  low.
- A loss of lock reset the gear to the acquisition gear, which threw the phase about by
  nanoseconds, and allowed band steps only at a rail, twice. A loss on a long run now keeps the
  gear and steps bands at the tracking thresholds; only a count off by two restarts the
  acquisition.

Both ramp cases then hold LOCK with 2.6 and 1.1 ns of worst phase error, against 8.2 and 3.9 ns
with the logic before the loss-of-lock run.
