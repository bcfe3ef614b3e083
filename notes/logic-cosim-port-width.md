# Logic cosimulation: ports wider than 32 bits are garbled

The first cosimulation top had one 41-bit output vector (15 band, 10 fine, 6 ip and 10 control
bits). The d_cosim shim that `ngspice vlnggen` compiles reaches each port bit with a shift of a
32-bit int (`1 << i`), so every bit above 31 of a wider port lands on the wrong bit. A 40-bit test
port driven with F0_0000_0001 (hex) read bits 39 and 36 as 0 and bits 32 and 31 as 1 in ngspice 45
with Verilator 5.046. The cosimulation top now has two output vectors, a 10-bit status vector and
a 31-bit code vector, and stops elaboration if the code vector would exceed 32 bits. The generated
model lists ports by width class before declaration order, so the 10-bit status comes first in the
instance's output list; the order was read back from the generated outputs.h.
