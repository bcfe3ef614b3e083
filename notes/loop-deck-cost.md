# Loop: a whole transistor deck costs 2 to 3 CPU-seconds a nanosecond

The closed loop was first sized for a 1 ns step settled in the hop gear and 20 locked cycles after the release, about 33 reference cycles on transistors at each N.
At tt (schematic) a deck of the whole IP with the logic in d_cosim takes 54 to 80 time points a simulated nanosecond, a quarter of them rejected, at about 35 ms a point.
Over 504 ns the N = 8 deck took 15.4 CPU-minutes (1.83 CPU-s a ns) and the N = 15 deck 23.4 (2.79 CPU-s a ns), so the 1.22 us decks would run 37 and 57 minutes, against 30 minutes a corner.
Raising the largest time step from 40 ps to 80 ps did not help, because the ring's edges and not the step limit set the points.

The bench now runs the specification's two runs at every corner.
On transistors the IP runs ten reference cycles after the release from the codes and operating point that the characterisation finds, with the 1 ns step applied at the release.
Every REF edge must pair with a DIV edge, CLK_OUT must show exactly N rising edges between DIV edges, and the fine code must move the way that reduces the error.
The settling run is the model fitted at the same corner, started from the transistors' own first error, and it gives the lock figure over its last 20 cycles.
The model is compared with the transistors over the ten cycles that both runs hold.
If the transistor run miscounts or corrects the wrong way, its own largest error is taken as the lock figure instead, so the row fails.

The stretch figures (static phase and reference spur) are taken over the last five of the ten transistor cycles, where the loop is still settling from the step.
In the tt run from the exported tree at commit 2b9a1ea (schematic) the N = 15 error was still falling from 325 ps to 87 ps there, so those two figures overstate what the locked loop will show.
