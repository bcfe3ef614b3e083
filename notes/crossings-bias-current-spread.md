# Bias: current spread at the crossings

At every crossing of the ranges the P-path's current a unit leaves its 30 to 50 µA, and the
duty-cycle corrector misses its duty row at two crossings and cannot show its settling at the
other two. All of it follows the bias current. The figures below come from `make crossings` on
commit 2e2d007 (pump bench on the extracted cell, bias deck and duty bench on the schematic),
with tt, ss and ff from the same bias deck and, for the P-path and duty, from the clean-clone run
of 7138a9f in the README.

| corner | temperature, resistors | bias current | P-path a unit, UP and DN | duty, worst run |
|---|---|---|---|---|
| tt | 27 °C, typical | 19.8 µA | 33.7 to 41.8 µA | 50.50 % |
| ss | 125 °C, wcs | 24.4 µA | 31.6 to 44.2 µA | 51.66 % |
| ff | −40 °C, bcs | 18.1 µA | 35.6 to 41.0 µA | 49.57 % |
| ss_cold | −40 °C, wcs | 13.1 µA | 23.4 to 26.5 µA | 50.82 %, neither 480 MHz rail run settled within its 0.4 µs |
| ff_hot | 125 °C, bcs | 33.4 µA | 42.9 to 62.4 µA | 54.24 % (256 MHz, 58 % in) |
| ss_bcs | 125 °C, bcs | 32.5 µA | 35.0 to 52.0 µA | 53.02 % (256 MHz, 58 % in) |
| ff_wcs | −40 °C, wcs | 13.9 µA | 29.0 to 32.4 µA | 49.71 %, the 480 MHz run from the low rail not settled within 0.4 µs |

## Cause

The bias is a constant-gm cell, whose current goes as 1/(µR²). From −40 to 125 °C it rises 1.86
times (ss, wcs: 13.1 to 24.4 µA), and bcs resistors give 1.33 times the current of wcs ones (ss
at 125 °C: 24.4 to 32.5 µA). The project's corners pair heat with wcs and cold with bcs, so the
two effects partly cancel there. The crossings add them. The P-path's DN current follows the
bias at 1.5 to 2.3 µA a unit for each µA of bias. The corrector's steering current and floors are copies
of IB_DCC, so a large bias shortens its starved delays and leaves too little range at 256 MHz,
while a small one slows its integrator, and a rail run at 480 MHz then settles only at 0.36 to
0.38 µs, after the last settling check of the bench's 0.4 µs run.

Scratch runs with the bias resistor (XR) lengthened or shortened, so that the current at the
crossing comes back near a project corner's, confirm this:

| crossing | XR length | bias current | P-path a unit | duty | settling from park, low, high |
|---|---|---|---|---|---|
| ff_hot | 21.3 µm | 23.3 µA | 36.6 to 48.4 µA | 51.55 % | 0.15, 0.26, 0.15 µs |
| ss_cold | 13.35 µm | 17.5 µA | 29.2 to 34.9 µA | 50.77 % | 0.14, 0.35, 0.29 µs |

## Fix

Taking the P-path's ratio of unit current to bias current at each corner as fixed, the bias
current that holds 30 to 50 µA lies between 17.6 and 23.7 µA at tt, 23.2 and 27.6 at ss, 15.3
and 22.1 at ff, 16.8 and 24.7 at ss_cold, 23.3 and 26.8 at ff_hot, 27.9 and 31.3 at ss_bcs, and
14.4 and 21.5 at ff_wcs. A fixed XR length cannot serve both ss and ss_cold. The bias must rise
from −40 to 125 °C by 1.25 to 1.5 times instead of 1.86, and bcs resistors may raise it by at
most 1.22 times instead of 1.33. A constant-gm cell on one resistor cannot give both. A resistor
with a positive temperature coefficient (rsil, +3100 ppm/K) lowers the first, but it widens the
second, because rsil spreads ±14 % against rppd's ±10 %. A reference that sums a PTAT current
and a VBE current through resistors of one kind goes as 1/R (1.22 times over the rppd corners)
and takes its temperature coefficient from the mix, so on paper it just meets both. It is a new
bias block that moves the currents of every analog block, so every bench must run again at tt,
ss and ff after it. Until then the cases stand in `signoff/pending` (crossings_pump_unit,
crossings_duty).
