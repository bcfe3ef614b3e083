# Oscillator cell: DCR paths that gain less current at cold

The drawn DCR unit (LV PMOS, W 0.25 µm, L 2.6 µm, gate at its code line, source at VDD) carries
1.61 times as much current at −40 °C as at 125 °C at the top code's VDDI, so the top code at
ss_cold runs VDDI up to 0.906 V (notes/crossings-ss-cold-vddi-headroom.md). A share of each path's
resistance in a kit poly resistor in series at the PMOS drain brings that ratio to 1.20 to 1.25
and meets every oscillator row in the screening below, with about 1.4 times of room in the
path's current where the drawn cell has 1.01. The thick-oxide PMOS and a lowered gate drive were
screened too and are not recommended. No change was made to circuits/ or the layout.

## How the candidates were screened

Every candidate is one unit path and its four lengthened lower fine bits, swept against VDDI
from 0.3 to 0.95 V in a DC deck on the schematic devices, at the kit's corner libraries as the
benches' headers give them. The deck `benches/dcr_temperature.sp` holds the drawn unit and the
four candidates below. You run it at one corner or crossing with

    signoff sim benches/dcr_temperature.toml dcr_temperature --corner ss_cold --schematic

and it prints each path's unit and top-code current at VDDI 0.84 and 0.89 V and the error of the
carry into bit 4. The top code (band 15, fine 4095) is 3495 units plus the four lengthened bits.
At ss_cold, ss, tt and ff the deck's drawn top code matches the osc bench's own DC characterisation
of the DCR within 0.05 %.
The sizes were picked from a wider grid of scratch decks of the same form, which were not kept:
rppd at the drain or the source (L 1.0 to 2.3 µm, 25 to 150 kΩ a unit), rhigh at the drain (L 1.6
to 2.4 µm, 10 to 60 kΩ), the thick-oxide PMOS (W 0.3 to 2 µm, L 0.45 to 4 µm), a gate low level
of 0.1 to 0.4 V (L 0.6 to 2 µm), and an LV and a thick-oxide PMOS in parallel in every path.

The rows were judged by solving each candidate's DCR current against the cell's load current and
ring frequency at held VDDI, as the osc bench's characterisation does. Those curves are the
extracted cell's, read from earlier runs: the osc bench at ss_cold on bafa060, a
characterisation on the same commit with that header at 125 °C (the ss corner), the osc bench at
tt on bafa060 and a model-bench characterisation at ff (its ring fit reads the same as main's to
the printed digits). Above 0.86 V the load is extended along its last segment. Solved this way, the drawn cell gives 560.6
MHz at ss (the bench reads 560.3), 216.0 MHz for band 0 at fine 0 at ff (216.0) and a headroom of
0.231 V at ss_cold (0.2339) and 0.303 V at tt (0.3048).

A path's current can be scaled by the unit's L or its count. The window is the range of that
scale over which the fastest code at ss stays at or above 528 MHz and the highest VDDI stays at
least 0.25 V below VDD at ss_cold, tt, ff and ss_bcs. The second and third tables below are taken
at the middle of the window (the geometric mean of its ends), and the drawn cell's own effects as
drawn. The ratio of row step to fine span
does not move, because every path is the same unit, so band_overlap and landing_margin keep their
present values.

## Candidates

| candidate | unit path | lower fine bits 3 to 0 |
|---|---|---|
| drawn | LV PMOS W 0.25 µm, L 2.6 µm | PMOS L 5.2 to 41.6 µm |
| 1a, rppd | LV PMOS W 0.25 µm, L 1.4 µm, 100 kΩ of rppd between drain and VDDI | PMOS L and resistor doubled a bit |
| 1b, rhigh | LV PMOS W 0.25 µm, L 2.0 µm, 50 kΩ of rhigh between drain and VDDI | PMOS L and resistor doubled a bit |
| 2, thick oxide | sg13_hv_pmos W 1 µm, L 2 µm | PMOS L 4 to 32 µm |
| 3, gate drive | LV PMOS W 0.25 µm, L 1.5 µm, gate low level 0.3 V | PMOS L 3 to 24 µm |

Candidate 1 uses the resistors' own temperature laws. Over −40 to 125 °C rppd's sheet moves by
+170 ppm/K and rhigh's by −2300 ppm/K, so rhigh's resistance rises at cold and does more for the
same share. In candidate 1a the resistor takes about half of the unit's 0.3 V at ss,
in 1b about a quarter. Placed at the PMOS source, rppd gave a cold-to-hot ratio 0.01 to 0.05 lower
for the same sizes. At L 1.4 µm and 100 kΩ, though, its window was 1.34 against 1.38 and its carry
error at the low end 0.38 against 0.22 LSB, so the drain was kept.

## Figures

Currents from the deck on 9f6dce1, schematic, before any scaling:

| candidate | unit at 0.84 V, ss_cold / ss / tt / ff / ff_hot (µA) | top code at 0.84 V, same corners (mA) | top code −40 to 125 °C at ss, at 0.84 / 0.89 V |
|---|---|---|---|
| drawn | 2.373 / 1.477 / 2.549 / 3.997 / 1.787 | 8.295 / 5.164 / 8.910 / 13.973 / 6.249 | 1.606 / 1.617 |
| 1a, rppd | 1.810 / 1.448 / 2.190 / 3.073 / 1.742 | 6.326 / 5.064 / 7.655 / 10.743 / 6.089 | 1.249 / 1.245 |
| 1b, rhigh | 1.818 / 1.498 / 2.344 / 3.474 / 1.917 | 6.355 / 5.238 / 8.193 / 12.143 / 6.703 | 1.213 / 1.200 |
| 2, thick oxide | 1.314 / 1.478 / 2.226 / 3.621 / 2.078 | 4.594 / 5.166 / 7.783 / 12.660 / 7.264 | 0.889 / 0.941 |
| 3, gate drive | 1.764 / 1.325 / 2.418 / 4.269 / 1.951 | 6.167 / 4.632 / 8.453 / 14.923 / 6.820 | 1.331 / 1.376 |

The rows, solved against the extracted cell's load as described above:

| candidate | window | bound by | fastest code at ss (MHz) | VDD less highest VDDI, ss_cold / tt / ff / ss_bcs (V) | band 0 at fine 0, ff / ff_wcs (MHz) |
|---|---|---|---|---|---|
| drawn, trimmed 13 % | 1.010 | ss_cold | 529.2 | 0.251 / 0.327 / 0.355 / 0.319 | 191.1 / 191.1 |
| 1a, rppd | 1.383 | ss_cold | 560.3 | 0.270 / 0.329 / 0.379 / 0.283 | 218.8 / 198.6 |
| 1b, rhigh | 1.406 | ss_cold | 563.4 | 0.272 / 0.321 / 0.360 / 0.280 | 225.8 / 196.1 |
| 2, thick oxide | 1.283 | ff | 563.4 | 0.317 / 0.313 / 0.318 / 0.294 | 157.6 / 157.6 |
| 3, gate drive | 1.070 | ff | 537.1 | 0.262 / 0.300 / 0.273 / 0.313 | 198.0 / 198.0 |

Candidates 1a and 1b sit at 1.02 and 1.00 of the drawn unit's scale, so the base row keeps its
240 units and the low end stays below 243.2 MHz at ff. Over the grid, rppd at the drain reached
windows of 1.10 to 1.45 and rhigh 1.08 to 1.44. From rppd at L 1.0 µm with 125 kΩ and rhigh at
60 kΩ upwards, the ss_bcs headroom becomes the bound, because bcs resistors raise the current at
125 °C. The thick-oxide PMOS reached at most 1.33 and was always bound by the ff headroom, because
its current spreads more from ss to ff. The gate low level gave 1.02 to 1.12, and none at 0.4 V.

Other effects of each candidate:

| candidate | carry into bit 4, worst (LSB) | band 0 LSB at fine 0, ss (% of f) | DCR conductance to VDDI, top code at ss (mS) | frequency per charge at 256 and 480 MHz, against drawn | supply gain of the top code, dI/dVDD over I (1/V) | unit −40 to 125 °C in the replica's range (VDD − 0.1 V) |
|---|---|---|---|---|---|---|
| drawn | −0.24 | 0.0321 | 12.4 | 1 | 3.87 | 1.639 |
| 1a, rppd | −0.22 | 0.0234 | 16.3 | 0.87 to 0.90 | 3.77 | 1.233 |
| 1b, rhigh | −0.23 | 0.0270 | 15.0 | 0.91 to 0.93 | 3.89 | 1.165 |
| 2, thick oxide | +1.06 | 0.0415 | 5.9 | 1.04 to 1.27 | 4.00 | 1.144 |
| 3, gate drive | −0.78 | 0.0437 | 5.7 | 1.03 to 1.21 | 4.56 | 1.483 |

The carry error is the step from fine 15 to 16 less one LSB, at the band's VDDI, worst over ss,
ss_cold, tt and ff. The band 0 LSB is the one-code current step times the frequency per charge
into VDDI. For the drawn cell it reads 12 to 18 % above the osc bench's fine_lsb (0.0321 against
0.0285 % at ss, 0.0252 against 0.0215 % at tt), so it compares the candidates and does not stand
for the row. The frequency per charge is K_vdd R_eff, from the ring's slope and the load and DCR
conductances at that frequency, over tt, ss and ff. The last column should match each candidate's
own ratio in the first table, because the replica runs in triode near VDD and must track the DCR
over temperature.

The screening spent 1.4 CPU-minutes in all: 1.10 in the scratch grid decks (21 runs) and 0.27 in
the kept deck through signoff sim (15 runs at the seven corners and crossings).

## Outcome

Candidates 1a and 1b meet every oscillator row in this screening. band_high and
range_high_margin are met at ss, and vddi_headroom at ss_cold, tt, ff and ss_bcs. At ss the top
code keeps its VDDI of 0.843 V, because the current there is matched. ff_hot and ff_wcs were not
solved, as no load curves were at hand there. At ff_hot 1a draws 0.995 of the drawn cell's
top-code current and 1b 1.07, where the drawn cell has 0.345 V of headroom, and at ff_wcs both
draw less than at ff. band_low and range_low_margin stay met at ff and ff_wcs. fine_lsb is
unchanged or smaller, and band_overlap and landing_margin do not move. Each candidate leaves about
±18 % of current room where the drawn cell has ±0.5 %. A plain trim of the drawn rows meets both
ends only inside a 1 % window (529.2 MHz at ss and 0.251 V at ss_cold), which no extraction or
model spread leaves standing.

Candidate 1a is the one to draw. Its replica tracks the DCR within 1.3 % over temperature (1b
4.0 %, the drawn cell 2.1 %), rppd spreads ±10 % from wcs to bcs (rhigh ±25 %), and the kit's
mismatch cards give rppd's sheet a relative sigma of 1.5 % against rhigh's 5 %. Candidate 1b takes
less area and moves the loop's gain less, so it is the fallback if the resistor field of 1a does
not fit.

The thick-oxide PMOS overshoots (0.89 at 0.84 V) and its ff headroom bounds it. Its carry error is
about +1 LSB, so with a band 0 LSB of 0.042 % at ss the largest fine step would come near the
0.08 % of fine_lsb unless the lower bits are trimmed. Its replica tracks the DCR only to 29 %, and
it raises the frequency per charge by up to 27 % at the top. With the rows alone on it (base and
fine bits on the drawn unit) the screen reads a window of 1.30, bound by ff, and the carries stay
as drawn. The ratio of row step to fine span then follows the thick-oxide to LV current ratio,
which moves from 0.55 at ss_cold to 1.16 at ff_hot against ss, while landing_margin lets the step
grow by under 8 %. The rows must then shrink to about 184 units, where ff_hot's landing margin
sits at zero, and the replica's rows keep the 29 % tracking error.

The gate-drive candidate leaves only a 7 % window, bound by the ff headroom. It raises the supply
gain by 18 % and needs its own low rail for 31 code lines (15 band, 12 fine and the replica's 4
copied bits).

## What a redraw needs

- The DCR: every path is the unit PMOS at L 1.4 µm (bits 3 to 0 at 2.8, 5.6, 11.2 and 22.4 µm)
  in series at its drain with rppd of 100 kΩ over its unit count. That is 417 Ω for the base,
  500 Ω a row, 781 Ω to 100 kΩ for bits 11 to 4 and 200 kΩ to 1.6 MΩ for bits 3 to 0. Build every
  resistor from one drawn segment, in parallel for the rows and in series for the lower bits, so
  that the heads scale with the path. rppd's head moves by −950 ppm/K against its body's +170.
- The replica DCR: the same unit path at its own counts (3.3 kΩ for the base, 4 kΩ a row, 6.25 to
  50 kΩ for the copied bits), or its temperature no longer follows the DCR's.
- Area, estimated and not drawn: the DCR and replica array of about 3930 fingers at a 3.04 µm
  pitch and 2.0 µm rows is about 23,900 µm². At L 1.4 µm it takes about 14,500 µm². The lower five
  bits hold 3.1 MΩ of rppd (11,900 squares at 0.5 µm, 3,000 µm² of poly and about 6,000 µm² at a
  1 µm pitch), and the rows and replica about 1,000 µm², so the cell shrinks by about 2,000 µm².
  Candidate 1b would take 1,140 squares of rhigh (about 600 µm²) and save about 4,000 µm² net.
- Then the layout, the extraction and every bench at tt, ss and ff and at the crossings. These
  are osc, ring, psr with its mismatch samples, pump, model and loop, and the logic's table. The
  frequency per charge falls 10 to 13 %. The bandwidth rows at ss (1.192 MHz at N = 8 and 1.147 MHz
  at N = 15, against at least 1 MHz) therefore need the ip(N) defaults raised by about that much.
  The fall is nearly even over the corners, so ff's N = 15 figure stays near its 2.637 MHz.
- Not screened: the DCR's noise, its mismatch with the shorter PMOS, the replica's 4 % ratio to
  the DCR over a band's fine span, and ss_cold at bcs resistors, which is no crossing of the
  specification.
