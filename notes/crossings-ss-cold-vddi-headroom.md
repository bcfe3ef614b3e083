# Oscillator cell: VDDI headroom at ss and −40 °C

At ss_cold (ss, −40 °C, 1.14 V, wcs passives) the osc bench reads 0.2339 V for vddi_headroom
against at least 0.25 V (osc bench on commit bafa060, oscillator cell extracted, other blocks
schematic). The fastest code, band 15 at fine 4095, runs at 746.7 MHz with VDDI at 0.906 V,
above the 0.89 V that the row allows. Every other row of the bench is met there. At ss, which
differs from this crossing only in its temperature of 125 °C, the headroom is 0.297 V (the
clean-clone run of aeab557).

Only the top of the range crosses 0.89 V. Band 13 at fine 4095 (712.1 MHz) sits at 0.890 V and
band 14 at fine 2048 at 0.894 V. Every code up to 528 MHz keeps at least 0.336 V of headroom,
and the 480 MHz code that the psr bench solves (band 5, fine 2326) sits at 0.782 V.

## Cause

The DCR's conductance rises steeply at cold while the cell's load at a given VDDI barely moves.
The characterisation of the ss_cold run was compared with a scratch characterisation that used
the same header and cells at 125 °C, which is the ss corner (extracted cell):

| VDDI 0.84 V | 125 °C | −40 °C |
|---|---|---|
| DCR current, band 15 at fine 4095 | 5.16 mA | 8.29 mA |
| cell load (ring, level shifter, VIC) | 5.05 mA | 5.06 mA |
| ring frequency, VDDI held | 555.5 MHz | 603.5 MHz |

The top code therefore drives 61 % more current at −40 °C, and VDDI rises until the load takes
it. At 0.89 V the cell's load is about 6.36 mA, while the top code's DCR would deliver about
7.29 mA, so the top code must conduct about 13 % less at −40 °C to meet the row.

## Fix

A plain trim of the band rows does not serve. It takes the same share off at 125 °C, where the
fastest code reads 560.3 MHz at ss against the 528 MHz of range_high_margin, only 6 % above it.
The DCR paths must instead gain less conductance from 125 to −40 °C, about 1.4 times in place
of 1.6, for instance by placing part of each path's resistance in a kit resistor whose value
moves little with temperature. That changes the oscillator cell that every bench holds, so it
needs the layout, extraction and every bench again at tt, ss and ff, and it has not been made.
