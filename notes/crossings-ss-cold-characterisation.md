# Oscillator and psr benches: the ring characterisation at ss and −40 °C

At the slow and cold crossing (ss, −40 °C, 1.14 V) the osc and psr benches stopped in their ring
characterisation, before any row was measured: osc with "VDDI 0.385 V: 1 ring edges in the
window" and psr with "VDDI 0.560 V: 1 ring edges in the window" (`make crossings` on commit
2e2d007, extracted cell).

## Cause

Each held VDDI level has a window of three periods of the lowest frequency that the tt, ss and
ff corners give there. At this crossing the ring is much slower at the low levels and does not
run at all at the lowest. The second ring deck of the osc run below (commit bafa060,
extracted cell) reads:

| VDDI | frequency |
|---|---|
| 0.385 to 0.435 V | no frequency in 150 ns (0 or 1 ring edge) |
| 0.460 V | 13.7 MHz |
| 0.510 V | 43.2 MHz |
| 0.560 V | 93.9 MHz |
| 0.660 V | 244.2 MHz |
| 0.785 V | 487.2 MHz |

So the 14 ns window at 0.56 V holds about one period, and the windows of the eleven levels from
0.385 to 0.635 V hold too few edges to measure. Windows long enough for this ring at every level
would lengthen the osc and psr benches at every corner of CI.

## Fix

The first ring deck is unchanged. Only a level whose window gives no frequency is held again, in
a second deck (`codes_ring_again`), for four periods of the rate that its first window showed.
If the first window showed fewer than two edges, the level is held for 150 ns instead, which is
three periods of 20 MHz. A level that still gives no frequency is left out and printed with its
reason. This happens only where the ring runs below 20 MHz or not at all, and only if the level
lies below every level that runs. Any other failure stops the characterisation.

When levels are left out, every code that a bench solves from the characterisation must sit at
least 0.05 V above the highest of them, or the bench fails. In the osc bench this covers every
setting, both its predicted VDDI and its measured one. The slowest code at any corner or
crossing runs above 60 MHz, so at 20 MHz a dropped level lies far below every code.

At tt, ss and ff no level is held again, so the decks and figures do not change. An osc run at
tt on this characterisation (commit bf540fb, which differs from bafa060 only in a progress line
of the second deck) wrote decks identical to those of a run of de51845 on the same build,
apart from the run folder in their include lines. It printed the same figures and took 8.40
CPU-minutes, against 8.72 for de51845.

## Runs at ss_cold

Both benches ran the way `make crossings` runs them (`signoff sim benches/crossings.toml BENCH
--corner ss_cold --samples 0 -j 1`), on commit bafa060, with the oscillator cell extracted and
the other blocks on the schematic.

The osc bench held 11 levels again, for 1,352 ns in all, and left out 0.385, 0.41 and 0.435 V.
Its lowest code, band 0 at fine 0, sits at VDDI 0.585 V. The psr bench held 0.56 to 0.635 V
again, for 475 ns, and left out none. It solved band 5, fine 2326 at VDDI 0.782 V for 480 MHz.

| row | figure | limit | verdict |
|---|---|---|---|
| band_low | 126.64 MHz | at most 256 | met |
| band_high | 746.74 MHz | at least 480 | met |
| band_overlap | 22.29 % | at least 15 | met |
| cell_transistors | 110 | at most 207 | met |
| range_low_margin | 126.64 MHz | at most 243.2 | met |
| range_high_margin | 746.74 MHz | at least 528 | met |
| vddi_headroom | 0.2339 V | at least 0.25 | missed |
| fine_lsb | 0.0239 % | at most 0.08 | met |
| landing_margin | 0.0507 | at least 0 | met |
| supply_rejection | 18.80 dB | at least 12 | met |

The osc bench took 10.59 CPU-minutes, and its second ring deck ran for 3.2 minutes of that. The
psr bench took 4.79 CPU-minutes, of which its second ring deck took 1.2. The miss of
vddi_headroom is a property of the cell at this crossing, not of the characterisation
(notes/crossings-ss-cold-vddi-headroom.md).
