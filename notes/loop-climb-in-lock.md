# Loop: in lock, a one-sided BB run climbs the gear and kicks the phase

The loop bench's run in lock at tt (b16278d with uncommitted changes to rtl/, schematic, N = 15, started in the lock gear) settled from its restart by cycle 3 and then held a phase error of +5 ps falling to +1 ps over cycles 20 to 34, with no dither at all.
BB therefore read DIV late on every cycle, the fine code moved up by 1/16 LSB a cycle (680 to 682), and after about 30 such cycles the gear climbed: the code went 683, 685, 689, 697, 713, 729, 745 and back to 689, and the phase error swung to −18, −41, −74 and −116 ps by cycle 39.
With the c8d45c4 logic the same deck held within ±8 ps to cycle 39 and the code rose by three.

Cause: a static error smaller than the limit cycle that the loop would form keeps BB one-sided for longer than the per-N climb threshold (about 20 to 28 cycles), so the logic takes a locked loop for a stale entry.
The transistor loop's residual error can stay on one side for that long, because the lock gear needs some 16 cycles to move the code by one LSB, worth about 2.7 ps at N = 15, tt.

Fix: not made; it belongs to the logic's climb rule. The excursion stays under the 200 ps of row lock, and it moves the static phase figure by about 10 ps.
