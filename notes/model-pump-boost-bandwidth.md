# Model: bandwidth rows missed with the DC P-path defaults

The logic's ip(N) defaults (9 at N = 8 up to 26 at N = 15) were chosen from the P-path's DC
current for g = 0.3. The model bench, with the ring fitted at each corner, read these figures with
them (model, schematic circuits of the model bench's runs):

| corner | g_n8 | g_n15 | bw_n8_mhz | bw_n15_mhz |
|---|---|---|---|---|
| ss | 0.65 | 0.39 | 4.18 | 2.09 |
| tt | 0.70 | 0.53 | 4.62 | 3.02 |
| ff | 0.81 | 0.64 | 5.30 | 3.85 |

The fit's P-path pulses show the cause. A pulse moves the ring's phase by 1.4 to 2.4 times what
its DC current predicts (pulse_*_ratio), more for short pulses and at N = 8. While a switch is
off, the source node of its output mirror (US or DS in the oscillator cell) sits at the rail, so
each pulse starts with that node's charge. The loop's pulses in lock last tens of picoseconds, so
this switch-on boost, not the DC current, sets g. The cell's DC currents alone give g = 0.25 at
N = 8 and ip = 8 at tt (pgain_dc_n8_ip8), which is where the defaults came from.

## Fix

The defaults must come from the fitted gain with the boost included (g_n* and pgain_n*_ip* of
the model bench). Chosen on the ss, tt and ff cards so that g lies nearest the middle of 0.2 to
0.5 at every corner, they are:

| N | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| ip | 3 | 4 | 5 | 6 | 7 | 9 | 10 | 12 |

With them the model bench reads:

| corner | g_n8 | g_n15 | bw_n8_mhz | bw_n15_mhz | peak_n8_db | peak_n15_db |
|---|---|---|---|---|---|---|
| ss | 0.33 | 0.26 | 1.60 | 1.21 | 0.06 | 0.02 |
| tt | 0.36 | 0.31 | 1.74 | 1.53 | 0.05 | 0.06 |
| ff | 0.42 | 0.37 | 2.03 | 1.87 | 0.03 | 0.02 |

Relock then takes 0.75 and 0.85 µs at tt and 1.44 and 1.69 µs at ss (up and down), longer
than with the old defaults because g is lower. At ff the cold start at N = 8 fails with these
defaults (see the note on the cold start at ff).

Note that the lowest codes leave coarse steps: at N = 8, ip = 3 and 4 differ by 20 % in g. A
P-path unit of half the current, or a clamp that keeps US and DS off the rails between pulses,
would give finer steps and a smaller spread of g over the corners.
