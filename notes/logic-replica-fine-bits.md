# Logic: hops within a band left a residual on the ACSC

With the ACSC residual in the model (fitted tt card), a hop from N = 9 to 8 loaded band 1 again,
so no acsc_rst ran, and the phase error reached 15 ns 2 us later (model, logic bench). The replica
DCR copies the rows and the four upper fine bits (FINEB11 to FINEB8), so the jump of the fine code
from 3065 to 1606 was as much a change of the copied conductance as part of a band step. The
sequencer now runs acsc_rst at a hop whenever the band or the copied fine bits change
(REPLICA_BITS, checked against the replica in the oscillator cell by a pytest case).
