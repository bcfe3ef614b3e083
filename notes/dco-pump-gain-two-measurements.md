# P-path gain: pulse script against the fitted model

## Failure
Two measurements of the P-path gain at tt disagree by about 25 %. `benches/pgain.py`, one 1 ns
UP or DN pulse at ip = 16 on the psr bench's 480 MHz run, gives ip(N) of 5 to 15 for g = 0.3.
The model bench's fitted cards give 3 to 12 for the same g, and with those codes the model meets
the bandwidth rows at tt, ss and ff (1.5 to 2.0 MHz).

## Cause
The P-path's output mirrors charge their source nodes between pulses, so a pulse moves the ring
1.4 to 2.4 times more than the DC current predicts, and more for short pulses and small codes.
The script measures one pulse width at one large code. The fit measures eight widths at N = 15
and four at N = 8 and keeps the boost as a function of width, which is what the loop sees.

## Fix
The logic's defaults (`IP_DEFAULT` in `rtl/doorail_logic.sv`) come from the fitted cards, and
the model bench, which judges the bandwidth rows, prints g at all eight N from the same fit. The
script stays as a single-pulse check of the P-path; its codes are not used. A P-path unit of
half the current, or a clamp on the mirror sources, would make the low codes less coarse (20 %
of g between ip = 3 and 4) and is not built.
