# Model: cold start at N = 8 at ff

At ff, 256 MHz lies low in band 0 (fine code 459 of 4095 in the cell's characterisation), so
every trial of the band search counts fast. The search then starts band 0 at mid code (2048), and
the integral path must run about 1600 LSB down in the acquisition gear. The replica DCR copies
the upper four fine bits, so this run moves VRDDI as a band change would, and the ACSC, out of
reset by then, answers it. At ff the fit reads 151 µA/mS of residual per conductance copied, which
decays with a time constant of 6.1 µs. The residual holds VDDI up while the code runs down, so the
code overshoots its target.

| ip(8) | what the model bench at ff showed at N = 8 |
|---|---|
| 9 (the logic's default) | the code turned at 96, crept back up with the residual's decay, and LOCK rose 34.9 µs after the enable (row limit 30 µs) |
| 3 (the defaults of the bandwidth note) | the P-path absorbs less, the code ran to fine 0, and CAL_FAIL rose 11.9 µs after the enable |

## Fix

When every band counts fast, the band search must start band 0 low in its span, not at mid code.
With the search starting band 0 at fine code 0 in that case, and the ip(N) defaults of the
bandwidth note, the same ff card gives LOCK 20.9 µs after the enable at N = 8 and 22.2 µs at N = 15
(model cold start runs on the ff card of the model bench), and the whole model bench at ff meets
every row it judges. The other corners are not affected,
because their searches end with a band that counted slow. A run through the upper fine bits
after any search still leaves a residual, so an ACSC reset at the end of the acquisition run is
the other way to remove it.
