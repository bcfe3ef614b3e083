# Model fit: VDDI's time constant from a fine step

The first fit read VDDI's time constant from a step of fine bit 10 at N = 15's code. At tt it gave
2.66 ns, and at ss the fit gave up: VDDI rose 3.2 mV, overshot by 0.5 mV and settled over tens of
nanoseconds. The replica DCR copies the upper four fine bits, so the step also moved VRDDI, and the
ACSC answered with a current of its own at VDDI, slower than VDDI's pole. The decays after single
P-path pulses, which leave the replica alone, read 1.37 to 1.41 ns at tt and 1.45 to 1.49 ns at ss
for every width, so the fit now takes the median of those and the fine step is gone.

The same replica coupling means that a carry into the upper fine bits leaves a small ACSC residual,
as a band change does. The ring model's residual now follows every step of the conductance that
the replica copies (the rows and the upper replica_bits fine bits), with one gain in A/S.
