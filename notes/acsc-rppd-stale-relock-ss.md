# ACSC: rppd filter resistors moved the stale-entry relock at ss

With XRL and XRH drawn in rppd at 176 and 216 kΩ (commit 6bd1757), the model bench at ss read
the stale-entry relock at 2.963 µs where the cell before read 2.345 µs (clean-clone run of
aeab557). The worst case is N = 15, entry near the top of its band, true code above.

## Cause

The 2.963 µs is not a settling time. The phase came inside 200 ps 2.376 µs after the hop, one
REF cycle later than with the rhigh cell, and then had only 19 REF cycles before the end of the
bench's 96-cycle run, where 20 are needed. The bench then prints the run's length after the hop.
With the rhigh cell the same case settles with exactly 20 cycles to spare, so any cell that delays
it by one cycle at ss prints about 2.96 µs.

The cycle is lost in the ACSC residual that the model fits at ss. Rppd is hot at ss (wcs,
+170 ppm/K) where rhigh is cold, so XRH reads 243 kΩ there against the rhigh resistor's 198 kΩ, and
XRL 198 against 162 kΩ. The fit read the loop's slow pole at 42.93 kHz against 55.47 kHz, the
residual decay at 0.664 µs against 0.561 µs and the residual gain at 40.74 against 38.64 µA/mS.
Both runs raise LOCK, hop and release on the same REF edges and part only after the release.

| cell | XRL / XRH at ss | slow pole | residual decay | residual gain | N = 15 top, above |
|---|---|---|---|---|---|
| rhigh 163 / 200 kΩ (aeab557) | 162 / 198 kΩ | 55.47 kHz | 0.561 µs | 38.64 µA/mS | 2.345 µs |
| rppd 176 / 216 kΩ (6bd1757) | 198 / 243 kΩ | 42.93 kHz | 0.664 µs | 40.74 µA/mS | 2.963 µs (run's length) |
| rppd 176 / 176 kΩ (09d5646) | 198 / 198 kΩ | 47.43 kHz | 0.647 µs | 40.50 µA/mS | 2.345 µs |

The resistances are from an operating-point run of each resistor in the kit at the corner. The
fit figures are from the model bench at ss, model fitted on the extracted cell.

## Fix

XRH is drawn at 176 kΩ (685 µm), which gives the rhigh resistor's 198 kΩ at ss and 162 kΩ at
ss_bcs (commit 09d5646). The stale-entry relock at ss reads 2.345 µs again and ss_bcs reads
12.66 dB.

That cell is not kept yet: the model bench at tt on 09d5646 read LOCK after a hop at 2.436 µs
or more (hop 15 to 8, lower bound) against 1.81 µs before, with the fit's slow pole and residual
decay at tt near their values before. The cause has not been found (see the note on the ACSC
passives at ss_bcs).
