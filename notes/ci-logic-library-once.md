# CI cost: building the logic's library once, tried and not kept

Every bench that runs the behavioural loop (model and loop at each corner, logic, table, and the
planted P-path and table faults) built the logic's Verilator library with `vlnggen` and compiled
the ring with OpenVAF in its own run folder, and `make cosim` and one unit test built the library
once more. That is twelve builds of the same sources in one `.ci/run`.

Cause: `model/deck.py` built both into the bench's folder on each call.

Tried: `doorail/cosim.py` built the library once for each content of `rtl/` (every source by name
and content, the cosim top, and the ngspice and Verilator installs) into `build/cache/cosim`, and
compiled the ring once for each content of `model/ring.va` and the OpenVAF install into
`build/cache/openvaf`, each under a lock, written whole or not at all. `make cosim` filled the
cache, so the benches found the library there, and a patched logic, as in the table fault, had
another key and built its own.

Measured on one machine at 5478c6d, with `/usr/bin/time`:

| step | CPU |
|---|---|
| `vlnggen` build of the library | 8.6 CPU-s |
| OpenVAF compile of the ring | 1.0 CPU-s |
| `python3 -m doorail.cosim` when the cache holds the library | 0.15 CPU-s |

Twelve builds take about 115 CPU-s in a run; with the cache one build and one compile remained,
and one more build for the table fault's patched logic, about 20 CPU-s. No deck changes, because the library
and the ring come from the same sources.

## Not kept

The cut saves about 1.5 CPU-minutes of a run, and it is a cache, which the benches do not write.
Every bench still builds its own library and ring.
