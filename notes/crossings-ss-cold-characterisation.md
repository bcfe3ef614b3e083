# Oscillator and psr benches: no characterisation at ss and −40 °C

At the slow and cold crossing (ss, −40 °C, 1.14 V) the osc and psr benches stop in their ring
characterisation, before any row is measured: osc with "VDDI 0.385 V: 1 ring edges in the
window" and psr with "VDDI 0.560 V: 1 ring edges in the window" (`make crossings` on commit
2e2d007, extracted cell).

## Cause

The ring deck of the osc run at this crossing shows the ring latched at every held VDDI up to
0.435 V and running slowly above it: 94 MHz at 0.56 V, 244 MHz at 0.66 V and 487 MHz at
0.785 V. The window of each held level is sized from the lowest frequency that the tt, ss and
ff corners give there, so at 0.56 V it holds a single edge, and below 0.46 V the ring does not
run at all.

The cell holds its range at this crossing. The ring bench reads 746.8 MHz at the top band and
fastest code (VDDI 0.907 V), and a scratch copy of it held at band 0, fine code 0 reads
126.6 MHz at VDDI 0.585 V (extracted), so both ends lie well outside 256 to 480 MHz.

## Fix

The characterisation must size its windows for the slow, cold ring at the low levels and leave
out the levels where the ring stops. At 0.56 V that is about four times the present window,
and it would lengthen the osc and psr runs of CI at every corner. The two benches therefore
stand open at this crossing in `signoff/pending` (crossings_osc_ss_cold, crossings_psr_ss_cold),
and the ring bench is the oscillator's figure there.
