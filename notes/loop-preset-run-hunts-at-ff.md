# Loop: at ff the model's code hunts and gives the run in lock no settled codes

The run in lock takes its codes from a model run at N = 15 of 100 cycles after the 1 ns step, in the logic's reset gears, and refuses codes whose mean moves by more than one code between the halves of the last 20 cycles.
At ff, with b16278d and uncommitted changes to rtl/ in the work tree (loop bench run, model on the card fitted at ff), the code held 818 to 816 for 40 cycles with the phase error at −15 to −24 ps, then climbed and overshot twice: 816, 801, 785, 815 at cycles 40 to 46, then 799, 815, 823, 831, 839, 831, ... 807, 799, 803, ... 823 over cycles 69 to 93, with phase errors from −72 to +46 ps.
The halves of the last 20 cycles differed by 11.9 codes, so the loop bench printed no codes for a run in lock; at tt the same refusal would leave the stretch rows without figures.
At tt (747) and ss (3728 to 3732 from cycle 60) the same run settled.

Cause: not found. The pattern, a climb after a one-sided run of about 30 cycles, an overshoot of 20 to 40 codes and a slow return, points at the integral path's climb and retract at ff's loop gain.
Fix: not made; it belongs to the logic. The loop bench keeps refusing codes from a run that has not settled.
