# doorail

doorail is the clock generator of one tile of a many-tile accelerator on IHP SG13G2 at 1.2 V.
It is a hybrid ring PLL that makes 256 to 480 MHz in 32 MHz steps from a 32 MHz reference
(N = 8 to 15). It hops with each voltage and frequency step of the tile, reloading the band and
fine code stored for the new N, and it drives the tile's clock tree (300 fF) through a
duty-cycle corrector. Its ring supply is held still against supply noise by an analog
closed-loop compensation (ACSC) that works against a replica of the ring's supply resistor.

```
 REF 32 MHz -> refbuf -+------------------------------------------> logic (REF domain)
                       |       UPB/DN                                  | BANDB FINEB IPB (active low)
                       v     +------------> P-path cells -+            | RSTB DIVP ACSC_RST/EN DCC_EN
                      pfd ---+                            v            |
                       ^     +-- BB (retimed in logic)   VDDI <-- DCR <-- VDD
                       |                                   |     ^
                   divider <-- lvlshift <-- ring (4 stages on VDDI)   VIC <-- acsc <-- replica DCR
                   (3 x 2/3)     |
                                 +--> dcc --> driver --> CLK_OUT (300 fF)
```

## Results

Every figure below names the run that made it. Schematic means transistors with junction areas
and estimated wire loads, before any layout; model means the behavioural loop. The
specification's rows that are not met yet stand in `signoff/pending` with their reasons.

| figure | value | row limit | source and run |
|---|---|---|---|
| phase error over the last 20 reference cycles, N = 8 / N = 15, tt | 130.2 / 49.6 ps | ≤ 200 ps | schematic, loop bench at tt |
| settling from the first error (1.20 ns and 1.76 ns) to inside 200 ps, N = 8 / 15 | 8 / 6 reference cycles | | schematic, same run |
| whole-IP power locked at 480 MHz, tt | 4.91 mW | ≤ 22 mW | schematic, same run (kit logic buffers included, the logic's own cells not) |
| static phase error, N = 8 / N = 15, tt | 119.9 / 39.2 ps | ≤ 40 ps (stretch, missed) | schematic, same run: the mean over the last 20 cycles; at N = 8 the error falls to 114 ps and then drifts up again to 125 ps by the end, which reads as the P-path holding the preset's frequency error that the integral path, at 1/64 LSB a cycle, has not yet taken over (not shown by a separate run) |
| reference spur at 480 MHz, tt | −48.3 dBc | ≤ −35 dBc (stretch) | schematic, same run |
| lowest band, slowest code, tt / ss / ff | 149.2 / 45.1 / 267.7 MHz | ≤ 256 MHz | schematic, osc bench at each corner (ff missed; listed) |
| highest band, fastest code, tt / ss / ff | 826.3 / 550.7 / 1164.2 MHz | ≥ 480 MHz | schematic, osc bench at each corner |
| least band overlap, tt / ss / ff | 20.2 / 18.1 / 20.7 % | ≥ 15 % | schematic, osc bench at each corner |
| worst fine step, tt / ss / ff | 0.031 / 0.40 / 0.017 % of f | plan: 0.08 % | schematic, osc bench at each corner; at ss the MSB carry of band 2, which no N uses there (listed as fine_carry_ss) |
| supply rejection at 1 MHz, tt / ss / ff | 24.5 / 23.9 / 28.6 dB | ≥ 12 dB | schematic, psr bench at each corner |
| supply rejection, 10 mismatch samples, tt | 19.5 to 31.7 dB | ≥ 12 dB | schematic, psr bench |
| duty after correction, worse of 256 and 480 MHz, tt / ss / ff | 50.12 / 49.76 / 49.91 % | 50 ± 3 % | schematic, duty bench at each corner |
| duty, 10 mismatch samples, tt | 49.87 to 50.46 % | 50 ± 3 % | schematic, duty bench |
| loop lock at N = 15 and 8, behavioural | 8 ps over the last 20 cycles | ≤ 200 ps | model at tt with the plan's oscillator figures |

All schematic figures above come from one `.ci/run` on a clean clone (its `signoff run`, verdict
SIGNOFF OPEN, 5729 s); the behavioural figure from `python3 model/loop_model.py`.

## Use

Two commands serve day to day:

```
make loop CORNER=tt     # the closed loop on transistors at one corner (tt, ss or ff)
make check              # what CI runs: build, unit tests, then signoff run on signoff/doorail.toml
```

`make osc`, `make psr` and `make duty` run one block bench at `CORNER`, and `make logic` runs
the logic's reset test. An unknown corner is refused.

A sign-off starts all its runs at once. Each deck of a block bench first takes one of the
machine's core slots (lock files in `build/slots`), so no more block decks run than there are
cores, and runs at a lower priority; the two closed-loop decks take no slot and set the pace.

The project needs `signoff`, the sign-off command installed on these machines. Its last line is
the verdict, and only SIGNOFF PASS is signed off: SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`. `signoff/doorail.limits.toml` is the locked copy of the
specification's rows and is never edited here. The other tools are ngspice 45 with the IHP
SG13G2 kit under `$PDK_ROOT`, Verilator (through ngspice's d_cosim), Icarus Verilog, OpenVAF and
Yosys; `.ci/run` checks that they are installed and installs the Python packages (numpy, scipy,
matplotlib, pytest).

## Blocks

| block | file | ports |
|---|---|---|
| bias | circuits/bias.sp | VDD VSS EN IB_ACSC IB_PP IB_DCC |
| oscillator cell | circuits/dco.sp | VDD VSS VDDI VRDDI P0…P3 N0…N3 BANDB14…BANDB0 FINEB9…FINEB0 IPB5…IPB0 UPB DN VCTRL IB_PP |
| level shifter | circuits/lvlshift.sp | VDD VSS VDDI P N OUT |
| ACSC | circuits/acsc.sp | VDD VSS VDDI VRDDI VCTRL IB EN RST |
| 2/3 cell | circuits/div23.sp | VDD VSS CLK MODIN P MODOUT OUT |
| divider | circuits/divider.sp | VDD VSS CLK P0 P1 P2 RSTB DIV |
| PFD | circuits/pfd.sp | VDD VSS REF DIV RSTB UP UPB DN DNB BB |
| duty-cycle corrector | circuits/dcc.sp | VDD VSS IN EN IB OUT |
| top level | circuits/doorail.sp | VDD VSS REF CLK_OUT REFCLK DIVCLK BB BANDB14…BANDB0 FINEB9…FINEB0 IPB5…IPB0 RSTB DIVP2 DIVP1 DIVP0 ACSC_RST ACSC_EN DCC_EN BIAS_EN |
| logic | rtl/*.sv | see the logic's ports below |

The top level differs from the plan in two ways. The divider's modulus bits are named DIVP2 to
DIVP0 because SPICE names are not case sensitive and the ring's outputs P0 to P3 would otherwise
short them. The logic's clock (REFCLK), its copy of DIV (DIVCLK) and BB leave the top level
through kit buffers, so the logic's inputs do not load the PFD's.

The DCR has a base row, 15 thermometer band rows and a 10-bit fine array in eight tiers, each
tier serving two bands so that the fine LSB scales with the band. Base, rows, fine cells and the
replica are built of one cell (a short switch in series with a long PMOS resistor), so the
ratio of fine span to band step holds over corners.

## Logic

The logic runs on REF's rising edge. BB from the PFD is retimed by a flip-flop on REF's falling
edge and one on its rising edge, because the PFD's BB flip-flop changes a few hundred
picoseconds after DIV's edge, which in lock lies within picoseconds of REF's rising edge. The
integral path steps a 16-bit accumulator (10 integer bits, the fine code, and 6 fraction bits)
by ±K_I each cycle; K_I is a register in 1/64 LSB a cycle, 1 by default. A code table keeps
band, accumulator and ip for each N and loads them on reset release and on every hop; the
divider and PFD are held in reset together and released just after a REF rising edge, so that
the first DIV edge pairs with the next REF edge. At a band change the ACSC is reset for 12 REF
cycles (0.375 µs) first.

| register | address | reset value |
|---|---|---|
| enables {bias_en, dcc_en, acsc_en} | 0 | 1, 1, 1 |
| K_I, 1/64 LSB a cycle | 1 | 1 |
| ip(N) for N = 8 … 15 | table | 9, 11, 13, 15, 17, 20, 23, 26 |

The ip(N) defaults set g = 0.3 from the oscillator's gain measured at tt (K_vdd·R_eff from
1.76e11 Hz/A at N = 8 to 1.15e11 Hz/A at N = 15, osc bench, schematic).

In ngspice the logic runs through d_cosim as `rtl/doorail_cosim.v`, with one input vector and two
output vectors (d_cosim reaches bits above 31 of a port wrongly, so the outputs are split).

| vector | bits | signal |
|---|---|---|
| in[28:0] | 28:23 | tbl_ip[5:0] |
| | 22:13 | tbl_fine[9:0] |
| | 12:9 | tbl_band[3:0] |
| | 8 | tbl_we |
| | 7:4 | n_req[3:0] |
| | 3, 2, 1, 0 | div, bb, rst_n, ref |
| out_status[9:0] | 9 … 0 | cal_fail, lock, bias_en, dcc_en, acsc_en, acsc_rst, div_p[2:0], rstb |
| out_codes[30:0] | 30:25, 24:15, 14:0 | ipb[5:0], fineb[9:0], bandb[14:0] |

## Model

`model/` holds the behavioural loop: a Verilog-A ring (`model/ring.va`, compiled by OpenVAF) with
VDDI as an RC node fed by the DCR and the P-path, XSPICE divider and PFD, and the same logic in
d_cosim. `python3 model/loop_model.py` runs it at N = 15 and 8. It is not yet fitted to the
block benches at each corner.

## Layout of the project

`circuits/` blocks, `rtl/` logic, `benches/` block benches and command benches, `model/`
behavioural model, `doorail/` measurements and run helpers, `tests/` unit tests
(`tests/cases/` own inputs), `signoff/` configuration, locked limits and the pending list,
`docs/` review table, `doc/` design review, `notes/` design failures with cause and fix.
