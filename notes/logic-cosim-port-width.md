# Logic cosimulation: ports wider than 32 bits are garbled

The first cosimulation top had one 41-bit output vector (15 band, 10 fine, 6 ip and 10 control
bits). The d_cosim shim that `ngspice vlnggen` compiles reaches each port bit with a shift of a
32-bit int (`1 << i`), so every bit above 31 of a wider port lands on the wrong bit. A 40-bit test
port driven with F0_0000_0001 (hex) read bits 39 and 36 as 0 and bits 32 and 31 as 1 in ngspice 45
with Verilator 5.046. The cosimulation top now keeps every vector within 32 bits: one 25-bit input vector and three
output vectors (16-bit read data, 27-bit band and fine codes, 18-bit P-path code and controls).
The generated model lists ports by width class before declaration order, so the 16-bit vector
comes first in the instance's output list whatever its place in the source; the top declares it
first, doorail/cosim.py checks the generated headers on every build, and a pytest case reads the
order back from an ngspice run.
