# CI cost: sharing the characterisation, tried and not kept

The model bench and the loop bench each run the same characterisation at every corner: the
three decks of the cell's codes (ring, DCR sweeps, P-path), the seven decks of the fit (hops,
P-path pulses, supply and temperature moves, ACSC) and, on the card fitted from them, the two
settle runs at N = 8 and 15 that give the codes the loop holds. Every deck is fixed by its
netlists, model files and settings, so the second bench spent its CPU on results that it already
had in the build folder.

Cause: every bench ran each of its decks itself.

Tried: those decks were marked shared, and `doorail/cache.py` keeps each shared deck's log and
output files under `build/cache/spice`, keyed by the deck's text, the content of every file that
it reads (header, cells, the kit's model files, the card, the compiled ring and the logic's
library, found through the include lines and every path in the deck, recursively), the run
folder's `.spiceinit`, the ngspice binary, the corner and the mismatch seed. Paths count by their
content, so the two benches' copies of the same netlist agree, while a planted fault's patched
netlist, an edited kit file or another corner misses. An entry is written whole or not at all, a
failed run is never kept, and a lock for each key makes a second bench wait for the first
instead of running the same deck beside it. Only shared decks are kept, because a model deck's
output runs to 56 MB.

Measured with `signoff sim signoff/doorail.toml BENCH --corner tt -j 1` at f8404cc and on this
branch (5478c6d), on one 8-core machine with 3 cores for these runs, model fitted on the extracted
cell:

| model bench run | characterisation, fit and builds | settle runs | other groups | bench |
|---|---|---|---|---|
| f8404cc, no cache | 364 CPU-s | 110 CPU-s | 949 CPU-s | 23.72 CPU-minutes |
| cache empty, so the bench runs and keeps its shared decks | 381 CPU-s | 96 CPU-s | 846 CPU-s | 22.06 CPU-minutes |
| cache holding those 12 decks | 2 CPU-s | 2 CPU-s | 823 CPU-s | 13.78 CPU-minutes |
| cache holding the 12 decks that the loop bench at tt kept | 4 CPU-s | 2 CPU-s | 1,065 CPU-s | 17.85 CPU-minutes |

The other groups (bandwidth, relock, phase steps, stale entries, cold starts and the jitter
budget) run the same decks in every run, so their spread, 823 to 1,065 CPU-s, is this machine's
own from run to run as the other work on it changes. The cache removes 7.5 to 8 CPU-minutes, a
third of the model bench at tt, and the same decks at ss and ff. The bench that runs second pays
it, which in `signoff run` is the model bench, because the loop rows stand first. Every figure
that the model bench prints and its fitted card are identical in the four runs.

The loop bench at tt computed the same 12 keys as the model bench, ran them itself (the entries
that it found had been written before an entry listed the sizes of its files, so it took them
as incomplete) and kept them, in 77.70 CPU-minutes. Its figures are those of the clean-clone
`.ci/run` of 77968e2: lock error 31.53 ps, model against transistors 6.65 %, whole-IP power
6.13 mW, CLK_OUT duty 50.17 %, shortest pulses 881.8 and 629.4 ps, reference spur −45.07 dBc and
static phase 109.1 ps. The last model run above took its shared decks from that loop run.

The cache holds about 15 MB a corner for the characterisation and 112 MB for each pair of settle
runs, about 0.5 GB over a CI run.

## Not kept

The cut is not in the design. Benches share no results and write no cache in this project: each
bench finds what it needs from its own decks at its corner, so a figure never rests on another
bench's run. The shared decks of `doorail/cache.py`, its tests and the calls into it stayed on
the branch that measured them (5478c6d), and the characterisation still runs in both benches.
