# Logic: LOCK stays high through a 50 mV supply step

With N = 15 locked, VDD steps from 1.20 to 1.25 V in 5 ns. The phase error passes a quarter of
the reference period (7.8 ns) 0.16 us after the step, peaks at −18.3 ns and stays beyond a quarter
period until 5.7 us after the step, and LOCK never falls (model, logic bench run supply_step on
the tt card, logic of c8d45c4). The loop recovers on its own, and the last 20 cycles read 21 ps.

Cause: loss of lock looks only at the window count, which stays exact because the P-path holds the
frequency with nanoseconds of phase error. Fix: a one-sided BB run while LOCK is high, counted in
any gear, longer than a tracking step's worst run and shorter than 64 cycles, clears LOCK. Until
the logic does, the case loss_of_lock_on_supply_step fails.
