# Logic: a lock point at a replica bit boundary delayed LOCK by 27 us

In the supply-wobble case at N = 15 the code is preset near 260, just above the boundary where
FINEB8 and the replica's copy of it change. With a hop gear of 2 LSB a cycle, the start moved the
code down to 221 and back across 256. Each crossing changes the replica's conductance by a
twelfth of a band row, and the ACSC residual it leaves (4.4 us time constant on the fitted tt
card) moved the code by about 50 codes. The code had not stayed within 8 codes over four windows
when the wobble began at 9 us, and LOCK came 35.7 us after the start (model, logic bench). With
the hop gear at 1 LSB the code settles at 270 without a crossing and LOCK comes before the wobble.
The kick itself remains. Any N whose code sits within a few tens of codes of a multiple of 256 can
see it at a hop or a tracking step, so the replica's copy of the upper fine bits and the ACSC
residual it leaves must be weighed against that in the cell.
