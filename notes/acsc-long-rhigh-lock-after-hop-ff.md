# ACSC: longer rhigh filter resistors delayed LOCK after a hop at ff

With XRL, XRH and XRSB drawn longer by the ratio of the wcs to the bcs sheet resistance (rhigh
183 µm and 225 µm, rppd 15.9 µm, commit e6841c8), supply rejection at ss_bcs rose from 10.38 to
13.03 dB. The model bench at ff then read LOCK after a hop at 2.063 µs against 2 µs. The hop
from N = 15 to 8 raised LOCK one window late in two of the four restarts. The same bench on
de51845 in the same build folder read 1.812 µs.

## Cause

The ACSC loop's slow pole, from the fit's AC run of VDD to VCTRL, fell from 34.18 to 20.17 kHz
at ff. The model's residual decay therefore rose from 4.66 to 7.89 µs, with the residual gain
unchanged (63.7 and 64.3 µA/mS). At ff, rhigh is cold (−2300 ppm/K, so about 1.16 times its
27 °C value at −40 °C), and the longer resistors gave the slowest loop of the three corners
exactly where the band 0 landing needs it fastest. Rhigh's corner spread and temperature
coefficient add at the crossings. Its resistance at ss_bcs is 0.59 of tt and at ff 0.87 of tt.
No single length serves both.

## Fix

XRL and XRH are drawn in rppd (176 and 216 kΩ, 685 µm and 841 µm at 1 µm width), whose
±10 % corners and +170 ppm/K leave 0.92 of tt at ss_bcs and 0.89 at ff. At ff the slow pole is
29.9 kHz and the residual decays in 5.32 µs. LOCK after a hop reads 1.812 µs there again, and
ss_bcs reads 13.04 dB (commit 6bd1757, model and psr benches, extracted oscillator cell, other
blocks schematic). The same cell moved the stale-entry relock at ss from 2.328 to 2.963 µs
(N = 15, top of its band, entry above), a row that was already unmet. With XRH drawn at 176 kΩ
instead (commit 09d5646) that case reads 2.345 µs again, LOCK after a hop 1.812 µs at ff and
ss_bcs 12.66 dB (see the note on the stale-entry relock at ss).
