# Oscillator cell: the DCR with an rppd share

The DCR and its replica were rebuilt in circuits/dco.sp with the rppd share that the screening
recommended (notes/crossings-ss-cold-dcr-temperature.md). Every path is the unit PMOS at W 0.25 µm
and L 1.4 µm in series at its drain with 98.9 kΩ of rppd a unit. The top code then gains 1.25
times its current from 125 to −40 °C, and the osc bench on the schematic meets vddi_headroom at
ss_cold. In the first attempt (branch dcr5) it missed fine_lsb at ss_cold and at tt, because bits
0 to 3 kept driving VDDI for up to a few hundred ns after they turned off. The second attempt
(branch dcr6, section Second attempt below) adds a short PMOS switch at VDDI to each of bits 0 to 3,
and the osc bench on the schematic then meets every row at ss_cold and at tt. Branch dcr7 draws
that cell (section Layout below). It reads SIGNOFF PASS on signoff/dco.toml, and the osc bench on
the extracted cell meets every row at ss_cold. The other benches have not run on it, so it is not
in the design yet.

## What was built

A path of k units is k unit PMOS in parallel and 1/k of the unit's resistance. That resistance is
made of copies of a few drawn pieces of rppd, all of L 11.9 µm (11.93 µm for the replica row's
piece), so that the heads scale with the path:

| path | PMOS | rppd |
|---|---|---|
| base, 240 units | m=240 | 8 pieces of w 0.95 µm in parallel (412 Ω) |
| band row, 200 units | m=200 | 8 pieces of w 0.79 µm in parallel (495 Ω) |
| fine bits 11 to 8 | m=128 to 16 | 8, 4, 2 and 1 pieces of w 0.5 µm (6.18 kΩ each) in parallel |
| fine bits 7 to 4 | m=8 to 1 | 2, 4, 8 and 16 of the w 0.5 µm piece in series |
| fine bits 3 to 0 | one PMOS of L 2.8, 5.6, 11.2 and 22.4 µm | w 0.5 µm, L 389.39 to 3116.65 µm (0.198 to 1.58 MΩ) |
| replica base, rows, REPB11 | m=30, 25, 16 | one piece of the base, the row and the fine bits |
| replica REPB10 to REPB8 | m=8, 4, 2 | 2, 4 and 8 of the w 0.5 µm piece in series |

The widths and lengths were solved with the kit's rppd model at tt and 27 °C, to within 0.03 % of
their share. Every replica path is exactly 1/8 of its DCR path in pieces as well as in units, so
the replica follows the DCR over temperature by construction. The pieces in the array's rows take
the n-well (VDD) as their bulk node and the long resistors of bits 3 to 0 the substrate, as a
layout with the pieces between the rows of fingers would give. The transistor count stays at 110
(cell_transistors counts instances).

## Runs

All runs are on the schematic cell, through `signoff sim`, one at a time. The commit that follows
186ecf8 changes comments only.

| run | commit | netlist | CPU minutes |
|---|---|---|---|
| osc at ss_cold (`benches/crossings.toml`, `--samples 0 --schematic`) | 246e142 | every block schematic | 9.96 |
| osc at ss_cold, same command | bde8cb2 (main) | schematic | 14.56 |
| osc at ss_cold, same command | 186ecf8 | schematic | 12.50 |
| osc at tt (`signoff/doorail.toml`, `--samples 0 --schematic`) | 186ecf8 | schematic | 10.10 |
| DC deck of the DCR paths, seven corners and crossings | 246e142, 186ecf8 | schematic | not recorded, under 10 s each |
| fine-array settling deck at ss_cold, seven versions | 186ecf8 and bde8cb2 | schematic | not recorded, under 1 min each |

246e142 is the first version, with one wide resistor a path (w 7.665 µm for the base, 6.385 µm a
band row) and single long resistors for bits 7 to 4. 186ecf8 replaced them with the pieces above.
Their DC currents agree within 0.03 %. The DC and settling decks were scratch decks made from
circuits/dco.sp and were not kept. The DC deck stood in for benches/dcr_temperature.sp, which
holds the screening's candidate paths rather than the cell's, and was not run again.

### osc bench at ss_cold and tt

| row | limit | main at ss_cold | 246e142 at ss_cold | 186ecf8 at ss_cold | 186ecf8 at tt |
|---|---|---|---|---|---|
| band_low (MHz) | at most 256 | 168.77 | 174.29 | 174.48 | 209.23 |
| band_high (MHz) | at least 480 | 944.67 | 839.80 | 839.92 | 932.95 |
| band_overlap (%) | at least 15 | 22.46 | 22.01 | 21.86 | 21.81 |
| cell_transistors | at most 207 | 110 | 110 | 110 | 110 |
| range_low_margin (MHz) | at most 243.2 | 168.77 | 174.29 | 174.48 | 209.23 |
| range_high_margin (MHz) | at least 528 | 944.67 | 839.80 | 839.92 | 932.95 |
| vddi_headroom (V) | at least 0.25 | 0.2335, missed | 0.2731 | 0.2729 | 0.3323 |
| fine_lsb (%) | at most 0.08 | 0.0211 | 0.0887, missed | 0.0885, missed | 0.0878, missed |
| landing_margin | at least 0 | 0.0517 | 0.0494 | 0.0490 | 0.0508 |

Note that these are schematic figures. The extracted cell runs slower, and main's extracted
figures in doc/runs/crossings.md and the README are not comparable with them. Main's schematic
misses vddi_headroom at ss_cold by the same amount as its extracted cell (0.2339 V on bafa060).

fine_lsb is set by the steps measured at the carries, in % of f:

| carry | main at ss_cold | 246e142 at ss_cold | 186ecf8 at ss_cold | 186ecf8 at tt |
|---|---|---|---|---|
| band 0, fine 15 to 16 | +0.0186 | +0.0887 | +0.0885 | +0.0878 |
| band 0, fine 2047 to 2048 | +0.0101 | +0.0619 | +0.0606 | +0.0600 |
| band 7, fine 15 to 16 | +0.0009 | +0.0135 | +0.0152 | +0.0144 |
| band 7, fine 2047 to 2048 | −0.0035 | +0.0155 | +0.0149 | +0.0107 |
| band 15, fine 15 to 16 | −0.0022 | +0.0102 | +0.0096 | −0.0004 |
| band 15, fine 2047 to 2048 | −0.0064 | +0.0000 | +0.0035 | +0.0068 |

The mean LSB of band 0 is 0.0126 % at ss_cold and 0.0121 % at tt, so the carries read 5 to 7 LSB
where the DC currents give 1. The characterised LSB over all codes (lsb_all_codes_pct) is only
0.0176 % at ss_cold and 0.0166 % at tt (186ecf8).

### DC currents of the paths

The DC deck holds VDDI and sums the currents of the paths. On 186ecf8:

| corner | top code at VDDI 0.84 V (mA) | at 0.89 V (mA) | worst carry, bits 4 to 11 (LSB) |
|---|---|---|---|
| ss_cold | 6.331 | 5.304 | −0.23 |
| ss | 5.076 | 4.268 | −0.11 |
| tt | 7.658 | 6.632 | −0.16 |
| ff | 10.72 | 9.478 | −0.16 |
| ff_hot | 6.092 | 5.114 | −0.04 |
| ss_bcs | 5.575 | 4.699 | −0.16 |
| ff_wcs | 9.436 | 8.335 | −0.10 |

The top code gains 1.247 times its current from ss to ss_cold at 0.84 V and 1.243 at 0.89 V,
against 1.249 and 1.245 in the screening, whose currents these match within 0.3 %. The fine span
exceeds a band row by 895 codes at every corner, the overlap as designed. On 246e142 the carries
into bits 8 to 11 read −0.55 LSB at ff and +0.30 LSB at ss, because a wide single resistor carries
a smaller share of head resistance than the pieces of the lower bits. The pieces of 186ecf8 remove
that.

### Settling of the lower bits

A transient deck of the fine array alone, VDDI held at 0.84 V, switches the code from 2047 to 2048
with 50 ps edges through 100 Ω at ss_cold. The current into VDDI, above its final value, in LSB
(0.113 µA):

| time after the switch | main | rppd, long resistors (186ecf8) | rppd, bits 3 to 0 strung from 97 µm pieces |
|---|---|---|---|
| 5 ns | 0.0 | 14.0 | 13.5 |
| 10 ns | 0.0 | 9.0 | 8.7 |
| 20 ns | 0.0 | 5.7 | 5.7 |
| 40 ns | 0.0 | 3.4 | 3.5 |
| 80 ns | 0.0 | 1.8 | 2.1 |
| 180 ns | 0.0 | 0.7 | 0.8 |

The reverse step, 2048 to 2047, reads −8.1, −4.9, −3.1, −1.8, −0.9 and −0.3 LSB at the same
times on 186ecf8, so the bits lag as they turn on as well.

Measured bit by bit, 5 ns after the switch, bits 3, 2, 1 and 0 still deliver 0.53, 0.66, 0.24 and
0.11 µA, bit 0 still 0.04 µA after 380 ns, and bits 4 to 10 under 0.03 µA. When a lower bit turns
off, its drain node holds the PMOS's channel charge and the resistor's substrate capacitance (296
fF for bit 0's resistor) behind 0.2 to 1.6 MΩ, and that charge drains into VDDI with time
constants of about 4 to 270 ns. Because a resistor of minimum width has its capacitance in
proportion to its resistance, the time constant grows with the square of the resistance, and
stringing bit 0 to 3 from pieces changed nothing. The osc bench's carry windows are timed for
VDDI's own settling, so they read the tail as a larger step.

## What is left

- The lower bits need another construction before the cell is drawn. Plain PMOS for bits 0 to 2
  (L 12.24, 24.5 and 49 µm, matched to the law at tt) was tried in the DC deck and gave carry
  errors into bit 4 of −2.2 to +2.8 LSB over the corners, so it was not kept. Options not yet
  tried are a smaller resistor share for bits 0 to 3 with a longer PMOS, rhigh for bits 0 to 3
  (about a fifth of rppd's capacitance per ohm), or resistors at the PMOS source for those bits.
  Each one trades the settling against the carry error over temperature, and needs the DC deck
  and the osc bench at ss_cold and tt again. Note that bit 2 delivered more than its on-current
  5 ns after it turned off, so the PMOS's channel charge, and not only the resistor's capacitance,
  sits behind the resistor. With the resistors of bits 0 to 3 moved to the PMOS source in the
  settling deck (scratch, on 186ecf8, not committed), the step to 2048 settles within 5 ns
  (0.3 LSB), and the step to 2047 reads +3.4, +2.2, +1.3, +0.7, +0.35 and +0.1 LSB at 5 to 180 ns.
  The static current of code 2047 also moved by about 2 LSB (a later DC deck on the same lengths
  read bits 0 to 3 12.8 % below their share, the opposite sign), so those bits would need resizing
  before their carries and the osc bench can judge it.
- The layout (layout/dco.py) was not changed. The plan is a slot of one row pitch above each code
  group's rows, holding the group's pieces laid flat with their PMOS-side heads on a Metal1 bus
  and their VDDI heads stacked to a Metal3 bus that runs left to the VDDI trunk. The replica's
  piece sits at the right end of the same slot and runs on Metal3 to the VRDDI trunk. Each row's
  Metal2 drain rail then stops at a tie bar left of the array instead of the VDDI trunk. At L 1.4
  µm the finger pitch is 1.84 µm (3.04 µm now), so the array narrows by about 90 µm. The 25
  slots add about 50 µm of height. Bits 0 to 3 need about 5,800 µm of rppd at w 0.5 µm, about
  4,000 µm² as serpentines, which the free corner above the ring cannot take whole.
- Then `make layout-view`, `signoff run -j 1 signoff/dco.toml`, the osc bench on the extracted
  cell at ss_cold, tt, ss and ff, and psr at tt. None of these ran, and dco.area_um2 was not
  measured (64809 µm² on main).
- The frequency per charge falls by 10 to 13 % (screening), so the loop's ip(N) defaults and
  every bench that holds the cell need their runs again after the layout.

## Second attempt

Bits 0 to 3 keep the PMOS and rppd of 186ecf8 and gain a short PMOS between the resistor and
VDDI, on the same gate line as the bit's own PMOS. When the bit turns off, both devices open and
the resistor, its substrate capacitance and the long PMOS's drain are left floating, so their
charge stays where it was instead of draining into VDDI. Every other path is as on 186ecf8. The
cell has 114 transistors.

| bit | PMOS at VDD | rppd, w 0.5 µm | switch at VDDI, L 0.13 µm |
|---|---|---|---|
| 3 | L 2.8 µm | L 389.39 µm | W 8 µm |
| 2 | L 5.6 µm | L 778.965 µm | W 4 µm |
| 1 | L 11.2 µm | L 1558.32 µm | W 2 µm |
| 0 | L 22.4 µm | L 3116.65 µm | W 2 µm |

The switch's source sits just above VDDI and its bulk on the DCR's n-well at VDD, so at low VDDI
its body effect and small gate drive make it a visible part of bit 3's path. At W 1 µm for every
bit, the carry into bit 4 read +1.05 LSB at VDDI 0.6 V at ss_cold. The widths above bring that to
+0.14 LSB. Switches on a well at VDDI did as well at W 2, 1, 1 and 1 µm (+0.16 LSB) but left a
0.1 LSB tail on the turn-off edge and need a well of their own, so they were not kept.

### Screening

Every candidate was run in two scratch decks built from circuits/dco.sp, outside the repository.
The DC deck holds VDDI at 0.5 to 0.9 V with all fine bits on and reads each bit's current against
bit 4's LSB. The settling deck holds VDDI at 0.84 V, drives the gate lines through 100 Ω with 50 ps
edges and switches the code from 16 to 15, back to 16 and, for the later candidates, to 15 again,
at 400 ns intervals at ss_cold. Lengths of the PMOS and resistor are scaled together by the
factor s where the table gives one.

| candidate | carry into bit 4, LSB | code 15 after 5, 40 and 180 ns at turn-on, LSB above final | code 16 after 5 ns at turn-off | verdict |
|---|---|---|---|---|
| rppd at the PMOS source, s 0.87 (option a) | +3.11 at 0.6 V and −0.65 at 0.9 V, ss_cold | +3.64, +0.70, +0.08 | 0.00 | rejected, carry moves with VDDI |
| same, PMOS bulk at its source | +2.20 at 0.6 V, ss_cold | not run | not run | rejected |
| rppd at the source, half share, PMOS 1.5 times longer, s 0.87 | +1.82 at 0.6 V and −3.11 at 0.9 V, ss_cold | not run | not run | rejected |
| rppd at the source, 1.6 times the share, PMOS 0.3 times as long, s 0.87 | +2.86 at 0.6 V, ss_cold, −2.45 at 0.9 V, ss_bcs | not run | not run | rejected |
| rppd at the drain, half share, PMOS 1.6 times longer (option b) | −1.52 at 0.84 V, ss_cold | −13.43, −2.46, −0.20 | +18.54 | rejected, tail longer than 186ecf8's |
| rhigh at the source, s 0.87 (option c) | +3.23 at 0.84 V, ss_cold | −3.85, −0.54, −0.01 | 0.01 | rejected, temperature law |
| rhigh at the drain (option c) | +3.31 at 0.84 V, ss_cold | −5.51, −0.73, −0.01 | +12.87 | rejected |
| rppd split, half at the source and half at the drain, s 0.93 | +1.11 at 0.6 V, ss_cold | −9.25, −1.75, −0.18 | +11.60 | rejected |
| switch at VDDI, W 1 µm, bulk VDD | +1.05 at 0.6 V, ss_cold | −2.82, −0.83, −0.13 | 0.00 | rejected, carry at low VDDI |
| switch at VDDI, W 8, 4, 2 and 2 µm, bulk VDD | see below | −3.09, −0.81, −0.13 | 0.00 | kept |

With the resistor at the source, the resistor's drop comes off the PMOS's gate drive, so the bits
go from 3.5 % above their share at VDDI 0.9 V to 24 % below it at 0.5 V at tt. No share of
resistor and PMOS length at the source removed that. rhigh does not follow rppd over temperature
and corner. Bits 0 to 3 on rhigh were 4.9 % below their share at tt and gave 11.8 LSB instead of
15 at ss_cold. Any resistance left between the long PMOS and VDDI carries the PMOS's channel
charge into VDDI at turn-off, which the split and option (b) show. Note that with the resistors
of 186ecf8 moved to the source unchanged, bits 0 to 3 gave 12.8 % less than their share at tt and
0.84 V (1.9 LSB at code 15).

The turn-on figures of the switched bits are for the second turn-on, 400 ns after they turned
off. The first turn-on from the operating point reads −1.00, −0.27 and −0.04 LSB at the same
times. The remaining lag at turn-on was not traced to its cause. It is less than half of the lag
that 186ecf8 showed on the step to 2047, with similar time constants.

Carries of the kept circuit in the DC deck, in LSB, and the currents of bits 0 to 3 against their
binary share:

| corner | into bit 4 at VDDI 0.6 to 0.9 V | at VDDI 0.5 V | bits 0 to 3 at 0.6 to 0.9 V |
|---|---|---|---|
| ss_cold | −0.15 to +0.14 | +1.55 | −1.21 to +1.39 % |
| ss | −0.05 to −0.02 | +0.12 | +0.02 to +0.42 % |
| tt | −0.09 to −0.05 | +0.21 | +0.16 to +0.81 % |
| ff | −0.11 to −0.06 | +0.21 | +0.27 to +0.89 % |
| ff_hot | 0.00 | +0.02 | −0.50 to +0.07 % |
| ss_bcs | −0.09 to −0.06 | +0.07 | +0.29 to +0.69 % |
| ff_wcs | −0.06 to −0.01 | +0.24 | −0.06 to +0.48 % |

The carries into bits 5 and 11 equal the carry into bit 4 to within 0.001 LSB, and the carries
into bits 1 to 3 stay within 0.15 LSB. Band 0 runs at VDDI 0.59 V at ss_cold, the lowest VDDI
of the osc bench there.

### Runs

| run | commit | netlist | CPU minutes |
|---|---|---|---|
| osc at ss_cold (`benches/crossings.toml`, `--samples 0 --schematic`) | 2059b5d | schematic | 10.94 |
| osc at tt (`signoff/doorail.toml`, `--samples 0 --schematic`) | 2059b5d | schematic | 8.48 |
| DC deck of the fine array, seven corners | 2059b5d | schematic | 0.05 |
| settling deck of the fine array at ss_cold | 2059b5d | schematic | 0.11 |
| DC and settling decks of the other candidates | scratch on 186ecf8 | schematic | not recorded, each under 10 s |

| row | limit | 186ecf8 at ss_cold | 2059b5d at ss_cold | 186ecf8 at tt | 2059b5d at tt |
|---|---|---|---|---|---|
| band_low (MHz) | at most 256 | 174.48 | 174.48 | 209.23 | 209.23 |
| band_high (MHz) | at least 480 | 839.92 | 839.93 | 932.95 | 932.95 |
| band_overlap (%) | at least 15 | 21.86 | 22.02 | 21.81 | 22.00 |
| cell_transistors | at most 207 | 110 | 114 | 110 | 114 |
| range_low_margin (MHz) | at most 243.2 | 174.48 | 174.48 | 209.23 | 209.23 |
| range_high_margin (MHz) | at least 528 | 839.92 | 839.93 | 932.95 | 932.95 |
| vddi_headroom (V) | at least 0.25 | 0.2729 | 0.2729 | 0.3323 | 0.3329 |
| fine_lsb (%) | at most 0.08 | 0.0885, missed | 0.0282 | 0.0878, missed | 0.0296 |
| landing_margin | at least 0 | 0.0490 | 0.0503 | 0.0508 | 0.0519 |

The steps at the carries, in % of f:

| carry | 2059b5d at ss_cold | 2059b5d at tt |
|---|---|---|
| band 0, fine 15 to 16 | +0.0203 | +0.0241 |
| band 0, fine 2047 to 2048 | +0.0282 | +0.0296 |
| band 7, fine 15 to 16 | +0.0014 | +0.0043 |
| band 7, fine 2047 to 2048 | −0.0082 | +0.0034 |
| band 15, fine 15 to 16 | +0.0029 | +0.0015 |
| band 15, fine 2047 to 2048 | −0.0005 | +0.0022 |

lsb_all_codes_pct is 0.0175 % at ss_cold and 0.0165 % at tt. The band 0 carries read 1.6 and 2.2
times the mean LSB of band 0 at ss_cold (0.0126 %), where main read 1.5 and 0.8. The MSB carry of
band 7 at ss_cold reads −0.0082 %, about 5 of that band's mean LSB (0.0017 %) and below main's
−0.0035 %. It is inside fine_lsb, and its cause was not looked into.

### Outcome

On the schematic, the osc bench at ss_cold and at tt meets every row, vddi_headroom and fine_lsb
included. The cell is still not drawn, so no extracted bench ran. The layout now also needs the
four switches on the DCR's n-well, and every run listed under "What is left" is still to do.

## Layout

layout/dco.py now draws the DCR and replica of 2059b5d device for device. The ring and the
P-path part are unchanged. Every row holds unit fingers of W 0.25 µm and L 1.4 µm at a finger
pitch of 1.84 µm, up to 75 DCR fingers and a few replica fingers a row, so the array is 149 µm
wide instead of 245 µm. Above each code group's rows a slot of 3 µm holds the group's rppd pieces
laid flat and end to end, inside the array's n-well:

| group | rows | pieces in the slot |
|---|---|---|
| base | 4 | 8 of w 0.95 µm in parallel, then the replica's one |
| band row | 3 | 8 of w 0.79 µm in parallel, then the replica's one |
| fine bit 11 | 2 | 8 of w 0.5 µm in parallel, then the replica's one |
| fine bits 10 to 8 | 1 each | 4, 2 and 1 in parallel, then the replica's chain of 2, 4 and 8 |
| fine bits 7 to 4 | 1 each | a chain of 2, 4, 8 and 16 (bit 4 folds back on a second line) |

The first head of every DCR chain sits on a Metal1 bus that meets a Metal2 tie bar left of the
array, where the group's drain rails end. The last head stacks to Metal3 and runs left to the
VDDI trunk. Replica chains start above the replica's drain rail, which is extended under them,
and end on Metal3 at the VRDDI trunk.

Bits 3 to 0 sit in four rows of 4 µm at the top of the array. Each holds the long PMOS and, on the
same poly bar, its switch at VDDI. The switch is drawn as fingers of W 2 µm (4, 2, 1 and 1 of them),
which LVS merges into the schematic's single W 8, 4, 2 and 2 µm devices. Their resistors are
upright pieces of w 0.5 µm strung head to head in a serpentine right of the code trunks, outside
the well: 4, 8, 16 and 32 pieces of 97.345 to 97.405 µm whose lengths add up to the schematic's
389.39, 778.965, 1558.32 and 3116.65 µm. LVS merges the series pieces. Each chain's two end heads
reach the rows on Metal4. Note that each extracted piece brings its own two heads, so bits 3 to 0
may simulate slightly above the schematic's single resistors. That difference was not measured.

Magic's extraction gives every rppd piece the substrate (VSS) as its bulk, also the pieces over
the n-well, which the schematic ties to VDD. LVS does not compare resistor bodies, so this passes,
and the extracted benches see those pieces' capacitance to VSS rather than VDD.

The cell measures 288.08 by 293.20 µm, dco.area_um2 = 84,465 µm² against 64,809 µm² on main. The
DCR cell alone is 246.4 by 244.6 µm. The 24 slots take 73.6 µm of its height and the serpentine
54 µm of its width.

### Sign-off runs

One run at a time, the first two on working versions of aa77b8a's layout that were not
committed. The times are the shell's user time for the drawing, the extraction and signoff
together.

| run | result | time |
|---|---|---|
| `make layout-view`, then `signoff run -j 1 signoff/dco.toml --only drc,lvs,pex` | lvs and pex pass; drc fails Sal.d (7, serpentine pieces 0.85 µm apart where their lengths differ) and Cnt.g (4, the last switch gate's contact past the poly bar) | 2.5 CPU minutes |
| same, serpentine pitch 0.9 µm, poly bar carried 0.1 µm past the switch | drc fails EXTB.b (125 notches where the pieces' lengths differ) | 2.1 CPU minutes |
| same, one pSD and one EXTBlock box over the serpentine | drc, lvs and pex pass | 2.1 CPU minutes |
| `signoff run -j 1 signoff/dco.toml` on aa77b8a | SIGNOFF PASS (lock, pex, lvs, drc, spec, faults; lef, rebuilt and goals not applicable) | 3.3 CPU minutes |

The fault tests/faults/dco_replica_poly_bar.patch was rewritten for the new drain rails and still
makes LVS fail. The ring bench in that run, extracted cell:

| corner | fmax_mhz (aa77b8a) | fmax_mhz (main, doc/runs/crossings.md) | VDDI (V) | CPU minutes |
|---|---|---|---|---|
| tt | 747.1 | 746.8 | 0.8675 | 0.355 |
| ss | 556.5 | 557.2 | 0.8409 | 0.330 |
| ff | 979.9 | 1097 | 0.8774 | 0.412 |

dco_fmax (at least 480 MHz) reads 556.5 MHz, met.

### osc bench at ss_cold, extracted cell

`signoff sim benches/crossings.toml osc --corner ss_cold --samples 0 -j 1 --out build/osc_ss_cold`
on a9031ea (layout of aa77b8a), the oscillator cell extracted and the other blocks schematic, took
17.36 CPU minutes (11.2 minutes of wall time). Every row is met:

| row | limit | 2059b5d, schematic | a9031ea, extracted |
|---|---|---|---|
| band_low (MHz) | at most 256 | 174.48 | 131.02 |
| band_high (MHz) | at least 480 | 839.93 | 661.46 |
| band_overlap (%) | at least 15 | 22.02 | 22.35 |
| cell_transistors | at most 207 | 114 | 114 |
| range_low_margin (MHz) | at most 243.2 | 174.48 | 131.02 |
| range_high_margin (MHz) | at least 528 | 839.93 | 661.46 |
| vddi_headroom (V) | at least 0.25 | 0.2729 | 0.2738 |
| fine_lsb (%) | at most 0.08 | 0.0282 | 0.0475 |
| landing_margin | at least 0 | 0.0503 | 0.0502 |

Main's extracted cell read vddi_headroom 0.2339 V here (bafa060), a miss.

The steps at the carries, in % of f, on a9031ea:

| carry | step |
|---|---|
| band 0, fine 15 to 16 | −0.0475 |
| band 0, fine 2047 to 2048 | −0.0076 |
| band 7, fine 15 to 16 | −0.0174 |
| band 7, fine 2047 to 2048 | −0.0112 |
| band 15, fine 15 to 16 | −0.0030 |
| band 15, fine 2047 to 2048 | −0.0044 |

The mean LSB of band 0 is 0.0129 %, so the carry from 15 to 16 in band 0 reads about −3.7 LSB,
where the schematic read +1.6. Its sign says that code 15 runs faster than code 16 on the
extracted cell. The cause was not looked into. The extra heads of the strung pieces would push
the other way. The prediction error over 53 settings is −0.131 to +0.119 % of f and
lsb_all_codes_pct is 0.0186 %.

### What is left after the layout

- The osc bench on the extracted cell at tt, ss and ff, and psr at tt, have not run, nor the
  other benches that hold the cell. The carry from 15 to 16 at ss_cold needs its cause. The
  extracted cell's frequency per code has changed, so the loop's ip(N) defaults and every bench
  that holds the cell need their runs again.
- The cell grew by 19,656 µm². The serpentine of bits 3 to 0 sets the cell's right edge, and
  folding it into two tiers of 30 pieces would take about 27 µm off the width. This was not tried.
- doc/datasheet.md still gives 64,809 µm² from run aeab557, and doc/dco_layout.png still shows
  the old array (make layout-png was not run).
