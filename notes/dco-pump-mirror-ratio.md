# Oscillator cell: the P-path bits did not add

The P-path is a binary current DAC into one NMOS diode, mirrored to the DN sink and, through a
PMOS diode, to the UP source. In the DC characterisation at tt (schematic) ip = 1 gave 64 uA of UP
current against 40 uA designed, ip = 32 gave 1340 uA, and the six bits summed to 1.16 times the
current of ip = 63.

Cause: at one unit the diode carries 2 uA and runs in weak inversion, where the mirror outputs,
at about 0.6 V of drain against the diode's 0.25 V, carry 25 to 37 % more current (drain-induced
threshold shift of the halo devices). Lengthening the NMOS mirrors from 1 um to 2 um changed the
ratio by less than 2 %.

Fix: none in the circuit, as the codes in use (about 10 to 32) sit where the ratio is within a
few % of its design. The characterisation measures UP and DN at ten codes from 1 to 63 and
interpolates over ip, never summing bits, and the ip defaults come from the measured gain at
each N.
