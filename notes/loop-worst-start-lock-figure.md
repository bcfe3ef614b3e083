# Loop: the lock figure from the worst restart

The loop bench's settling runs on the fitted model now start from the transistors' own first error and from one output period plus 1 ns of each sign (4906 ps at N = 8, 3083 ps at N = 15, as measured at the PFD), and row lock takes the worst of the six.
The figures below are the last-20-cycle errors of loop bench runs on this machine (model on the card fitted in the same run, in the logic's reset gears).

| corner | logic | N = 8: own, late, early | N = 15: own, late, early | lock_error_ps |
|---|---|---|---|---|
| tt | c8d45c4 (hop gear 1 LSB) | 34.5, 180.4, 71.1 | 28.3, 47.1, 50.0 | 180.4 |
| ff | c8d45c4 (hop gear 1 LSB) | 201.8, 251.8, 89.0 | 51.8, 71.8, 43.0 | 251.8 |
| ff | b16278d as merged | 161.8, 161.8, 161.8 | 23.8, 24.3, 55.9 | 161.8 |
| ss | b16278d, perhaps with part of the uncommitted changes to rtl/ | 6.1, 15.8, 11.0 | 87.1, 117.1, 58.9 | 117.1 |
| ff | b16278d with uncommitted changes to rtl/ | 161.8, 161.8, 237.0 | 23.8, 24.3, 71.0 | 237.0 |
| tt | b16278d with uncommitted changes to rtl/ (two runs) | 104.4, 80.4, 104.8 | 21.0, 23.6, 21.0 | 104.8 |

In the first ff run two N = 8 runs (own and late) lost their first cycle to a bound on the REF edge, so their figures cover cycles 21 to 40. The fault is fixed, and the later runs cover cycles 20 to 39.

Cause of the misses: with the hop gear at 1 LSB a cycle a late first error of 4.9 ns carries the fine code past its locked value (R20), and at ff N = 8 the residual passes 200 ps, as the earlier table from set first errors had it.
With the hop gear at 1/16 LSB a cycle the start hardly matters at N = 8.
There the model's locked code lies a few codes from its open-loop code for 256 MHz, and the integral path cannot move that far before its climb threshold, so the P-path holds a steady error for some 20 cycles (−162 ps at ff) and that error is the figure.
The ff run read 237 ps only with uncommitted changes to the integral path, lock detector and sequencer in the work tree, so the figure must be taken again once that logic is committed.

Fix: not made here; the figures follow the logic, and the loop bench measures whatever it does.
