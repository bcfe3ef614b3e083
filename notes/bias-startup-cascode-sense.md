# Bias: constant-gm core stalled half-started at ss_cold

With the P-path's copy (XMSG) on the constant-gm core's PMOS gate, the bias deck on commit
26cfa16 read 0.70 µs from EN to 1 % of the final IB_PP at ss_cold, against 0.08 to 0.14 µs at the
other corners and crossings, and overshoots of 23 to 104 % at tt, ff and ff_wcs (schematic).
The core, not the sums, was late: IB_ACSC, a plain copy of the core, stayed at zero until 0.85 µs.
The node voltages of a scratch run at ss_cold showed why. The start-up's sense device XMS2 has
its gate on gate_n, which the injector brings to 0.4 V within 50 ns. The sense then pulls the kick
node down and the injection stops, while the cascode line still sits at 0.1 to 0.2 V and starves
the cascoded pair. The core then crawled up for 0.6 µs on the weak current of XMP3. Taking XMSG
off the gate moved the start to 0.55 µs, so the extra gate load only lengthened a slow start
that was already there.

The fix puts XMS2's gate on the cascode line, which comes up last, as the PTAT core's start-up
already does. On commit 2a16e21 the bias deck reads 0.08 to 0.14 µs from EN and at most 1.8 %
overshoot at every corner and crossing (schematic). The kick node sits at 0.1 to 2.9 mV in the
operating point, so the injector stays off and the output currents do not move.

Commit cea3882 takes the P-path's copy off the core again, and with it XMS2 senses gate_n as
before, so the constant-gm core is drawn exactly as it was. The bias deck there reads 0.24 µs
from EN at ss_cold and 0.06 to 0.10 µs elsewhere (schematic).
