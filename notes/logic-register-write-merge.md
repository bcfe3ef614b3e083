# Logic cosimulation: every other register write was lost

The first d_cosim order test wrote six registers on consecutive REF edges and read only the
reset state back. The write enable of one write falls half a period after its edge and that of the
next rises at the same moment, but the two times came out of different float sums and differed in
the last bit, so the PWL source got a fall just after the rise and every other write was dropped.
doorail/cosim.py now merges register events on a femtosecond grid, where the later event wins.
