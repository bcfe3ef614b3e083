# Logic cosimulation: outputs read 0 until the first input event

In the cosimulation smoke deck every output of the logic read 0 from 0 to 10 ns, including the
band rows (all on) and the enables, although reset was asserted from the start. The d_cosim shim
evaluates the model only when an input changes, and the first input change was REF's first rising
edge at 10 ns. Decks that start from preset codes put a REF edge (or another input change) within
the first few hundred picoseconds, so the reset state reaches the outputs before the blocks settle.
Note also that `ngspice vlnggen` exits with status 0 when Verilator fails, so a build must check that
the shared library was written.
