# doorail

doorail is the clock generator of one tile of a many-tile accelerator on IHP SG13G2 at 1.2 V.
It is a hybrid ring PLL that makes 256 to 480 MHz in 32 MHz steps from a 32 MHz reference
(N = 8 to 15). It hops with each voltage and frequency step of the tile, reloading the band and
fine code stored for the new N, and it drives the tile's clock tree (300 fF) through a
duty-cycle corrector. Its ring supply is held still against supply noise by an analog
closed-loop compensation (ACSC) that works against a replica of the ring's supply resistor.

```
 REF 32 MHz -> refbuf -+------------------------------------------> logic (REF domain)
                       |       UPB/DN                                  | BANDB FINEB REPB IPB (active low)
                       v     +------------> P-path cells -+            | RSTB DIVP ACSC_RST/EN DCC_EN CLK_EN
                      pfd ---+                            v            |
                       ^     +-- BB (retimed in logic)   VDDI <-- DCR <-- VDD
                       |                                   |     ^
                   divider <-- lvlshift <-- ring (4 stages on VDDI)   VIC <-- acsc <-- replica DCR
                   (3 x 2/3)     |
                                 +--> dcc --> gate --> driver --> CLK_OUT (300 fF)
```

## Results

Every figure below names the run that made it. Extracted means the drawn oscillator cell with the
capacitance of its wiring, from the project's extraction of its layout; every bench that holds
the oscillator cell simulates it so. Schematic means transistors with junction areas and
estimated wire loads, which is how the other blocks stay. Model means the behavioural loop,
fitted at the corner to the transistor blocks (the extracted oscillator among them) inside the
same bench. The rows that are not met stand in
`signoff/pending` with their best figure and the attempts made.

All figures below come from the `signoff run` of one `.ci/run` on a clean clone of commit
aa35ab1, on 8 cores that it shared with two to six threads of jitter transfer runs (5493 s and
452.4 CPU-minutes for the whole `.ci/run`, verdict SIGNOFF OPEN, 44 of 45 spec items met; the
drawn cell's own configuration, `signoff/dco.toml`, reads SIGNOFF PASS). The same run made the
datasheet, `doc/datasheet.md`, with its plots. The row that failed, the stale-entry relock at tt
and ss, stands in `signoff/pending`. The extraction of the drawn cell is written with its capacitors sorted and
rounded, so every build of one commit simulates the same netlist.

| figure | tt / ss / ff | row limit | source |
|---|---|---|---|
| transistors of the oscillator cell | 110 | at most 207 (project) | osc bench |
| drawn oscillator cell, bounding box | 64,809 µm² | (stretch) | signoff, layout |
| highest band, fastest code, the cell alone | 799.3 / 560.4 / 1096 MHz | at least 480 MHz | ring bench, extracted |
| lowest band, slowest code | 139.7 / 80.7 / 216.0 MHz | at most 256 MHz (project: 243.2) | osc bench, extracted |
| highest band, fastest code | 799.3 / 560.3 / 1095 MHz | at least 480 MHz (project: 528) | osc bench, extracted |
| least band overlap | 22.4 / 22.1 / 22.4 % | at least 15 % | osc bench, extracted |
| worst fine step, every band and carry | 0.022 / 0.029 / 0.019 % of f | at most 0.08 % (project) | osc bench, extracted, the replica's copy held across each carry |
| tracking landing margin beyond 2a + 0.1 | 0.053 / 0.050 / 0.054 of the span | at least 0 (project) | osc bench, extracted |
| VDD less the highest VDDI | 0.305 / 0.297 / 0.333 V | at least 0.25 V (project) | osc bench, extracted |
| P-path current a unit of ip, UP and DN, VDDI 0.45 V to VDD − 0.25 V | 36.6–47.0 / 32.9–47.2 / 34.3–39.2 µA | 30 to 50 µA (project) | pump bench, extracted |
| P-path UP against DN, same VDDI, largest | 25.0 / 35.6 / 13.3 % | | pump bench, extracted, at the top of the VDDI range, where UP runs out of headroom |
| supply rejection at 1 MHz | 23.15 / 13.29 / 28.35 dB | at least 12 dB | psr bench, extracted |
| supply rejection, tt mismatch samples | 15.82 to 21.96 dB in ten samples | at least 12 dB | psr bench, extracted |
| duty, 256 and 480 MHz at 42 and 58 % input | 50.50 / 51.66 / 49.57 % | 47 to 53 % | duty bench, schematic |
| duty, tt mismatch samples | 49.42 to 50.95 % in ten samples | 47 to 53 % | duty bench, schematic |
| corrector settling from park / low rail / high rail | 0.10 / 0.20 / 0.23, 0.22 / 0.32 / 0.26, 0.12 / 0.21 / 0.22 µs | at most 2 µs (project) | duty bench, schematic |
| N = 8 bandwidth and peaking | 1.98 / 1.72 / 2.15 MHz, at most 0.04 dB | 1 to 3 MHz, at most 2 dB | model bench, model fitted on the extracted cell at the corner |
| N = 15 bandwidth and peaking | 2.28 / 1.33 / 2.68 MHz, at most 0.16 dB | 1 to 3 MHz, at most 2 dB | model bench, model |
| loop gain g, N = 8 / N = 15 | 0.37 / 0.42, 0.33 / 0.26, 0.41 / 0.49 | | model bench, model |
| relock 8 to 15 / 15 to 8 | 0.75 / 0.88, 0.81 / 0.91, 0.63 / 0.88 µs | at most 2 µs | model bench, model |
| LOCK after a hop's release, worse hop | 1.06 / 1.06 / 1.81 µs on this run's fits; fits differing in the fifth digit read 2.06 to 2.44 µs, so it is not held within 2 µs | at most 2 µs (project) | model bench, model; open as lock_after_hop_margin |
| fine code past its value after a REF step of an output period + 1 ns in lock | 1 / 2 / 2 LSB | at most 2 LSB (project) | model bench, model |
| relock from an entry 0.5 % off, either band end, either way | 2.15 / 2.35 / 1.86 µs | at most 2 µs (project; missed at tt and ss) | model bench, model |
| relock from entries 2 and 3 % off (no row) | 3.06, 3.09 / 3.04, 3.07 / 3.11, 3.28 µs | | model bench, model |
| cold start, worse of N = 8 and 15 | 19.4 / 16.2 / 25.9 µs | at most 30 µs | model bench, model |
| lock error, last 20 of 40 cycles, worst of six starts | 35.8 / 55.2 / 79.9 ps | at most 200 ps | loop bench: ten whole-IP cycles on transistors (extracted oscillator), then the fitted model from their first error and from ±(one output period + 1 ns) |
| model against transistors, N = 15 step response | 7.5 / 16.7 / 2.3 % | at most 20 % | loop bench, extracted and model |
| whole-IP power at 480 MHz into 300 fF | 6.22 mW at tt | at most 22 mW (tt) | loop bench, extracted; the logic is not in it |
| CLK_OUT duty, last cycles of the whole-IP runs | 50.19 / 50.38 / 49.90 % | 47 to 53 % (project) | loop bench, extracted |
| CLK_OUT shortest high / low pulse | 862 / 629, 927 / 764, 854 / 584 ps | at least 520 ps (project) | loop bench, extracted |
| fine code movement in the ten cycles, N = 8 / 15 | 1 / 2, 2 / 2, 2 / 2 codes, the right way | right way (project) | loop bench, extracted, hop gear of 1/4 LSB written by the bench |
| reference spur and static phase (stretch) | −34.83 dBc (missed), 14.32 ps at tt | −35 dBc, 40 ps | loop bench, extracted: 40 cycles of the whole IP in lock at N = 15, from the code that the same run's fit settles to, carried onto the transistors' code (started 0.001 codes from it); not measured at ss and ff |
| random jitter, 10 kHz to 16 MHz at 480 MHz | 5.95 ps at tt, an estimate | at most 15 ps (tt) | model bench: .noise and the ring's ISF on the extracted cell, through the loop at the bench's own g and dither |
| logic bench | 35 cases, 4 listed misses, no other failure | no failure | logic bench, model on the tt card fitted on the extracted cell |
| table hops, worst error 2 µs after each hop | 29.0 ps | at most 200 ps (project) | table bench, model |
| logic setup / hold slack, slow and fast Liberty corners | 5.87 / 0.089 ns | at least 0 | flow bench, routed with OpenRCX parasitics |
| logic routing violations (DRC, antenna, unrouted) | 0 | none | flow bench |
| logic area, placed and routed core | 252,247 µm² | (stretch) | flow bench |
| logic power, typical Liberty corner | 5.22 mW | | flow bench, vectorless (REF, DIV at 32 MHz, one toggle in ten); not inside the whole-IP power |

The logic bench's four listed misses, each in `signoff/pending`, are the close hops across a
20 mV rise (the rise comes before LOCK in its stay, so no entry follows it), the relock after a
supply and temperature move (1510 ps 2 µs after the hop on the card fitted on the extracted cell,
where the mover's scaled entry leaves N = 15 far from its code), and, on the tt card fitted with
the ratio-leg bias, limit_cycle_replica_boundary_n15 (the code swings from fine 2024 to 2072 as it
crosses 2048 after LOCK) and replica_copy_after_acsc_reset (its tracking step no longer lands
where the case needs it). In the run in lock the fine code runs from 2891 to 2895, the mean phase
error is −14.32 ps and the largest 72.55 ps. The reference spur there, −34.83 dBc, misses the
−35 dBc stretch figure (−36.86 dBc with the constant-gm bias and ip(15) = 28, whose code held
2886 to 2887); it stands in `signoff/pending` as ref_spur_stretch. The spur comes from the P-path's
charge in each cycle (`notes/loop-run-in-lock-start.md`); the higher ip(15) and IB_PP raise that
charge, the likely cause, but no run has yet told it apart from the code's walk of four codes.

## Use

```
make loop CORNER=tt     # the closed loop on transistors and the fitted model at one corner
make check              # what CI runs: build, unit tests, the drawn cell, then signoff run on both configurations
```

Both first install the Python packages that the project imports (numpy, scipy, pytest, matplotlib) through
`make deps`, which does nothing when they are already there; `.ci/run` calls the same step.

```
make osc CORNER=ff      # one block bench at one corner (osc, psr, duty, pump)
make logic              # the logic bench around the model, and the reset test
make table              # the table hops alone (row relock_table)
make flow               # the logic through the kit's stock OpenROAD flow, then its figures
make relock FROM=8 TO=15
make model-card         # refit the committed tt card (model/ring_tt.sp) that the logic bench uses
make psr-window         # once: the psr window against a run of three tone periods (doc/runs)
make layout             # draw, check and extract the oscillator cell, then the loop on it at CORNER
make ring CORNER=ss     # the drawn oscillator alone at the top of its range
make layout-png         # the picture of the cell in doc/dco_layout.png
make budget             # the random-jitter estimate at 480 MHz and tt (doc/runs/budget.txt and its plot)
make crossings          # once: each block's shortest bench at the crossings of the ranges (doc/runs/crossings.md)
make datasheet          # doc/datasheet.md and its plots from the last make check
```

An unknown or empty corner is refused with the corners that the limits define. `make check` runs
`signoff run -j 4`: signoff starts its runs in the order of the rows, longest bench first,
through four workers, and each bench runs two ngspice decks side by side, one thread each, so
eight cores are used. The drawn cell's configuration runs beside it on one worker and prints
its report when it has finished. Every command bench prints its CPU minutes (`cpu_min`) last, and `.ci/run`
prints them for each bench, their sum, and its own wall time and CPU time in minutes, with every
child process counted.

The project needs `signoff`, the sign-off command installed on these machines. Its last line is
the verdict, and only SIGNOFF PASS is signed off: SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`. `signoff/doorail.limits.toml` is the locked copy of the
specification's rows and is never edited here. The other tools are ngspice 45 with the IHP
SG13G2 kit under `$PDK_ROOT`, Verilator (through ngspice's d_cosim), Icarus Verilog, OpenVAF and
Yosys.

## Datasheet

```
make datasheet                                   # doc/datasheet.md and its plots from the last make check
make datasheet RUN=build/x/doorail CELL_RUN=build/x/dco
```

`make datasheet` runs no simulation. It reads the last sign-off run of each configuration
(`build/signoff/doorail` and `build/signoff/dco`, or the folders given): the performance table
and values that signoff leaves in `spec/`, the tuning curves that the oscillator bench writes at
tt, ss and ff (`tuning.csv`), the lock transient of the model bench's first relock run at tt
(`lock_transient.csv`) and its phase-noise estimate (`phase_noise.csv`). It writes
`doc/datasheet.md` and the plots `doc/tuning_curves.png`, `doc/lock_transient.png` and
`doc/phase_noise.png` beside the layout picture. A run without a phase-noise estimate is printed as
"not measured in this run"; any other missing or unreadable input stops it with its reason.

Every figure names its run by the commit in the run folder's `run.txt`, which `make check` writes
(`commit = HASH` and `tree = clean` or `modified`, taken before the runs start). A folder from
`signoff sim --out` needs the same file. Each figure is labelled from its row's description in
the limits: transistors are extracted where the bench holds the drawn oscillator cell and
schematic elsewhere, model is model, and the logic bench's figures are model. Commit the datasheet
and its plots together with the README results of the same run.

## Blocks

| block | file | ports |
|---|---|---|
| bias | circuits/bias.sp | VDD VSS EN IB_ACSC IB_PP IB_DCC |
| oscillator cell | circuits/dco.sp | VDD VSS VDDI VRDDI P0…P3 N0…N3 BANDB14…BANDB0 FINEB11…FINEB0 REPB11…REPB8 IPB5…IPB0 UPB DN VCTRL IB_PP |
| level shifter | circuits/lvlshift.sp | VDD VSS VDDI P N OUT |
| ACSC | circuits/acsc.sp | VDD VSS VDDI VRDDI VCTRL IB EN RST |
| 2/3 cell | circuits/div23.sp | VDD VSS CLK MODIN P MODOUT OUT |
| divider | circuits/divider.sp | VDD VSS CLK P0 P1 P2 RSTB DIV |
| PFD | circuits/pfd.sp | VDD VSS REF DIV RSTB UP UPB DN DNB BB |
| duty-cycle corrector | circuits/dcc.sp | VDD VSS IN EN CKEN IB OUT |
| top level | circuits/doorail.sp | VDD VSS REF CLK_OUT REFCLK DIVCLK BB BANDB14…BANDB0 FINEB11…FINEB0 REPB11…REPB8 IPB5…IPB0 RSTB DIVP2 DIVP1 DIVP0 ACSC_RST ACSC_EN DCC_EN CLK_EN BIAS_EN |
| logic | rtl/*.sv | see the logic's ports below |

The divider's modulus bits are named DIVP2 to DIVP0 at the top level because SPICE names are not
case sensitive and the ring's outputs P0 to P3 would otherwise short them. The logic's clock
(REFCLK), its copy of DIV (DIVCLK) and BB leave the top level through kit buffers, so the
logic's inputs do not load the PFD's.

The oscillator cell holds 110 transistors. Its DCR is a base row, 15 equal thermometer band rows
and one 12-bit fine array that serves every band, all of gated PMOS devices, so the fine LSB
stays a small share of f in the lowest band and the ratio of fine span to band step holds over
corners. The replica DCR copies the rows and the four upper fine bits, the latter through
their own ports (REPB11 to REPB8), which the logic drives from a held copy of the code. The
P-path is a current
DAC (ip, 6 bits) mirrored into VDDI through UPB and DN, 40 µA a unit by design; the pump bench
measures the current a unit, UP and DN, over the VDDI that the loop uses (DC, one copy of the cell
for each code), and two project rows hold it within 25 % of the design's.

The bias is a constant-gm core whose copies feed the ACSC and the corrector. The P-path's
reference IB_PP comes from a ratio leg beside it, a copy of the core current through a PMOS pair
degenerated by an rhigh and rppd sum on its input and by rppd on its output, so IB_PP is the
core current times that resistor ratio. The loop gain for each µA of IB_PP falls 1.3 to 1.7 times
from −40 to 125 °C and is 1.5 to 2.6 times lower with slow transistors than with fast ones. The
ratio falls with heat, and the pair's narrow input fingers raise IB_PP with slow transistors,
so the bandwidth stays inside 1 to 3 MHz at every corner and crossing run (see Crossings). IB_PP reads 22.6,
27.1 and 17.2 µA at tt, ss and ff (bias deck, schematic).

The corrector steers a bounded current between the limiters of two starved stages, one for each
edge, so no integrator voltage can starve an edge out of its half period. Its integrator parks
at the steering centre. A clock gate of a kit flip-flop samples CKEN while the corrected clock is
low, so CLK_OUT starts and stops only on whole pulses, and it is held low at cold start until the
corrector has settled.

## Logic

The logic runs on REF's rising edge. BB from the PFD is sampled on REF's falling edge, half a
cycle after a locked DIV edge, and the rising-edge logic takes that sample directly. After reset
the sequencer brings up the bias, the corrector and the ACSC, then searches the band (binary over
16 bands, each trial 8 + 32 REF cycles with the count windows on REF's falling edge), acquires in
the acquisition gear and declares LOCK on an exact count over four 32-cycle windows with the code
steady, both BB values in each window and the lock gear. A reference outside every band sets
CAL_FAIL and parks the sequencer. Every band change (search end, rail step, recovery, tracking
step) runs an ACSC reset.

The replica's copy of the upper four fine bits (REPB) is a register of its own. It follows the
code while more than one cycle of an ACSC reset remains, and otherwise holds until the code lies
more than 128 codes outside the copy's 256-code span, when it is refreshed without a reset. A
limit cycle across a multiple of 256 codes therefore leaves the replica alone, where a live copy
would switch two replica units each time and leave an ACSC residual that moves the code for
microseconds. Because REPB is registered once more, the copy's last change in a reset leaves the
logic on the edge on which ACSC_RST falls, never a cycle after it. A hop takes the copy from the
entry it loads and resets the ACSC when the entry's band or upper bits differ from the copy. The
copy skips the edge that applies a load or a band step, so an ACSC_RESET of 1 or 2 cycles leaves
a band step's copy to the 128-code refresh.

The integral path steps a 20-bit accumulator (the 12-bit fine code and 8 fraction bits) by the
gear each cycle. A hop starts in the lock gear of 1/16 LSB a cycle, because the P-path needs 12
to 25 cycles to settle a restart error of up to one output period, and a faster gear would carry
the code several codes past its value meanwhile. For the first 12 cycles after a hop the code
holds, unless BB reverses sooner, so that the restart error does not walk it away from the
entry; in the lowest bands a code walked back at 16 cycles a code outlasted the short LOCK
windows. A one-sided BB run climbs the gear only once it
has lasted the climb threshold of its N, which outlasts that settling, and then the gear doubles
every cycle. Its top follows the band, so a climb moves f by about 0.06 % a cycle in any band.
In lock, a run that has lasted 16 cycles at that top may climb one gear more, so that the code
keeps up with the fastest supply and temperature ramp.
In a relock the first reversal after a climb takes the code back to where it stood four cycles
earlier, which undoes the steps taken while the reversal travelled through the loop, and
quarters that gear; every other reversal halves the gear, down to the lock gear. In lock, above
the lock gear, a run climbs again after 16 cycles to follow a ramp.

While locked or relocking from a known code, a fine code that crosses outward past 1/32 of its
span from a rail steps the band one toward that side, and the band and the accumulator change on
the same REF edge, so the DCR is never a whole band off for a cycle. Otherwise, as after a search
or from an entry that starts inside a threshold, the code walks to the rail, which steps the band
at most twice before CAL_FAIL. The count of these rail steps starts afresh at every entry load,
search and exit from CAL_FAIL, so CAL_FAIL means that one relock used up its steps, never that
close hops added theirs up.

After a hop from an entry, LOCK is judged on 16-cycle windows closed every 8 cycles, and two good
windows in a row declare it. Each window still needs both BB values,
so LOCK never stands on a phase error of nanoseconds. LOCK is lost when a count window opened in
lock is off by two or more, when the accumulator rails in the first or last band, or when a BB
run stays one-sided for 60 cycles in any gear, longer than any tracking step leaves. A slipped
count restarts the acquisition; a long run keeps its gear and recovers by band steps at the
thresholds.

A code table holds {valid, written, band, accumulator, ip, climb threshold} for each N. At LOCK,
at every 256 cycles while locked and settled, and at a hop away from a lock with no band step
still being learned, the active entry is written and every other entry is moved by the
fractional drift of the active N's code since its entry was loaded, scaled by its band's
conductance. Only a relock from an entry that the loop wrote moves the others, so the error of a
preload or a search result is never passed on. The drift is measured against a snapshot that
keeps band and code apart and counts its bands at the present band step, so a BAND_STEP write is
never taken as drift. A hop loads the new N's entry once the mover has passed it, holds the
divider and PFD in reset together (from REF's falling edge) and releases them on a REF rising
edge, so the first DIV edge pairs with the next REF edge. The mover starts at the requested
entry, so a single hop waits for it a few cycles only. A second request that comes while the
mover runs waits up to ten cycles, and the entry it then loads is already moved, so its LOCK does
not count the drift again.

A register write outside its field's range is refused: it changes nothing and sets REFUSED
(STATUS bit 6), which the next accepted write clears.

| register | address | reset value | contents |
|---|---|---|---|
| CONTROL | 0 | 0b110 | {dcc_allowed, acsc_allowed, enable}; bits 15:3 zero |
| N_REQUEST | 1 | 0 | N − 8, from a write of 8 to 15 |
| GEARS | 2 | 13, 4, 4, 60 | acquisition, hop and lock gears as powers of two in 1/256 LSB a cycle (32, 1/16 and 1/16 LSB) in bits 3:0, 7:4 and 11:8, with lock ≤ hop ≤ acquisition ≤ 13, and in bits 15:12 the one-sided BB run that loses lock, in 4 cycles (9 to 15) |
| IP | 3 | | write ip(N): index in bits 10:8, code in 5:0; reads ip of READ_INDEX |
| PRELOAD_CODE, PRELOAD_COMMIT | 4, 5 | | stage a band and fine code, then commit it to an entry (fraction in 15:8, index in 2:0) |
| START_TIMES | 6 | 32, 64 | bias and settle times in REF cycles, each 0 to 255; CLK_EN rises one cycle after the settle time |
| ACSC_RESET | 7 | 12 | ACSC reset length in REF cycles, 1 to 255 |
| BAND_STEP | 8 | 3200 | band step in fine codes (1 to 4095), for tracking, and never taken as drift; reads the learned step |
| CLIMB | 9 | 22, 22, 22, 23, 23, 24, 24, 26 | write the climb threshold of N, 1 to 63 REF cycles: index in bits 10:8, threshold in 5:0; reads that of READ_INDEX |
| READ_INDEX, ENTRY_CODE, ENTRY_FLAGS | 10, 11, 12 | | read a table entry; ENTRY_FLAGS is {valid, written, ip, fraction} |
| STATUS | 13 | | {state, gear, rail steps, refused, cal_fail, lock, active} |
| LIVE_CODE, WINDOW | 14, 15 | | present band and fine code, last count window |

Addresses 11 to 15 are read only. The climb thresholds, for N = 8 to 15, come from the loop gain
of each N at its weakest corner: a first error of one output period plus 1 ns must have fallen
to the dither, ln(φ0/φd)/g + 2 cycles, before the gear climbs.

The ip(N) defaults are 5, 6, 8, 11, 14, 18, 23 and 30 for N = 8 to 15. Those of N = 8 and 15 hold
the bandwidth that the jitter transfer bench measures on transistors inside 1 to 3 MHz at the
corners and crossings it has run (see Crossings). The others scale the earlier defaults, which came from the
model's gain, by factors interpolated between those of N = 8 and 15, because the transistors were
measured at N = 8 and 15 alone.

In ngspice the logic runs through d_cosim as `rtl/doorail_cosim.v`, with one 25-bit input vector
(REF, reset, BB, DIV, the register write strobe, address and data) and three output vectors
(read data, codes, control), each within 32 bits.

## Logic flow

The logic is placed, routed and timed by the stock OpenROAD flow (ORFS) of the kit's platform
ihp-sg13g2. `flow/config.mk` holds the settings, `flow/doorail_logic.sdc` the constraints, and
`flow/run.sh WORK` runs the flow in WORK from synthesis (Yosys reading the SystemVerilog with
read_slang) to the final report, then reads the power in a second OpenROAD session. `make flow`
runs it in `build/flow` and prints the figures. In CI the bench `flow` does the same, and signoff
judges its figures against the rows flow_setup, flow_hold and flow_routed. A missing report or a
line that does not parse fails the bench.

REF is constrained at 32 MHz (31.25 ns) and DIV as a clock of its own at 7 ns, the ring's top at
ff (1.10 GHz) over N = 8. Every cell and net delay is derated by 5 %, early and late. The flow
repairs and times both of the kit's Liberty corners, slow (1.08 V, 125 degC) and fast (1.32 V,
−40 degC), and the routed layout is timed with the parasitics that OpenRCX extracts. The power is
read at the typical corner (1.20 V, 25 degC) with DIV taken at 32 MHz, as in lock, and with every
other net toggling on one REF cycle in ten.

| path | constraint | reason |
|---|---|---|
| BB | input delay up to 6 ns after REF's rising edge, sampled on REF's falling edge | the detector's output follows the later of the REF and DIV edges |
| DIV to REF | at most 7 ns, no hold check | the edge count crosses in Gray code, so a bit late by less than one DIV period leaves the sample one count off |
| REF to DIV | at most 7 ns, no removal check | only the synchronised reset reaches the DIV registers, and it is released while RSTB holds the divider still |
| rst_n | at most 10 ns, no removal check | the reset is synchronised to REF |

The kit needs a few settings beyond the defaults: tracks on the cells' grid (0.48 µm in x and
0.42 µm in y on Metal1 to Metal5), a global routing adjustment of 0.3, clock tree leaf clusters
of at most 8 (the Liberty's fanout limit), fill cells without decaps, and a fixed router seed.
The cells are spread at 30 % utilisation and padded by one site in global and detailed
placement, so detailed routing converges in fewer passes (notes/flow-route-cost.md,
notes/ci-flow-placement-padding.md).

The figures below come from the flow bench in the clean-clone `.ci/run` of aeab557, on the
routed and extracted layout.

| figure | value | row limit |
|---|---|---|
| worst setup slack, slow / fast | 5.826 / 6.414 ns | at least 0 |
| worst hold slack, slow / fast | 0.265 / 0.080 ns | at least 0 |
| detailed-route DRC violations, antenna violations, unrouted nets | 0, 0, 0 | 0 in all |
| cell area without fill | 252,655 µm² in a core of 0.76 mm² | (stretch) |
| flip-flops | 1,139 | |
| power at the typical corner | 5.27 mW (internal 4.04, switching 1.23, leakage 0.003) | |
| bench cost in that run | 35.8 CPU-minutes | |

The worst setup slack is that of the reset into the DIV registers against its 7 ns bound. The
flow's own count shows one net over the Liberty's fanout limit of 8, a net with four gates and
six antenna diodes. The logic's power is not part of the whole-IP power of the loop bench, where
the logic runs in d_cosim. Detailed routing takes about two thirds of the bench's CPU time, which
follows the size of the logic: before mapping, the code table and the sequencer hold most of its 16,400 generic
cells.

## Model

`model/` holds the behavioural loop: a Verilog-A ring (`model/ring.va`, compiled by OpenVAF) with
VDDI as an RC node fed by the DCR, the P-path (with its switch-on boost) and the ACSC's
band-change residual, and with its DC supply and temperature sensitivity; XSPICE divider and PFD;
and the same SystemVerilog through d_cosim. The model bench measures the blocks at its corner
(tuning curves, K_vdd·R_eff and P-path gain per code, VDDI's time constant, supply and temperature
sensitivity, and the residual from a dco and ACSC hop run) and fits the card. On that card it
first hops to N = 8 and to N = 15 and reads the code that the loop holds there once locked, which
lies a few codes from the card's static code because the P-path's UP and DN currents differ. From
those codes, as the table would hold them, it runs:

| scenario | figures |
|---|---|
| REF phase steps of ±1 ns, in lock | bandwidth, peaking and measured g at N = 8 and 15 |
| hops 8 → 15 → 8, restart swept over an output period | relock time, frequency overshoot, LOCK after the release |
| a REF phase step of ±(one output period + 1 ns) in lock | how far the fine code runs past its locked value, settling |
| hops onto an entry 0.5 % off near either band end, either way, and 2 and 3 % off | relock time from the hop request |
| cold starts at N = 8 and 15 | time from the enable to LOCK |

The loop bench runs the whole IP on transistors for ten cycles from the codes that its
characterisation found, with a hop gear of 1/4 LSB written through GEARS so that ten cycles show
the fine code's direction; the model's comparison with that run uses the same gears. The fit's
own decks queue behind the two whole-IP decks, so the core that the shorter one frees runs them.
The lock figure is the worst of six settling runs on the fitted model in the reset gears, at N =
8 and 15, from the transistors' first phase error and from one output period plus 1 ns of either
sign.

At tt the bench also runs the whole IP in lock at N = 15 for 40 cycles and reads the reference
spur and the static phase error over the last 20. It starts from the code that the fitted model
settles to over 100 cycles after a 1 ns step, carried onto the transistors' code through the
model's code for the frequency at which the transistors run at the characterisation's code in the
fit's own pulse deck. That takes the fit's frequency error out of the start and keeps the offset
at which the loop holds its code, which the P-path's unequal UP and DN charges set. The bench prints the start's distance from that
code (`lock_start_distance_codes`), and a start further than the 2.5 codes that BB can walk in 40
cycles in the lock gear fails the bench. At tt the fit's decks therefore run first, three at a
time, and the run in lock then takes the third core beside the two ten-cycle decks. At ss and ff
the fit's decks queue behind the ten-cycle decks as above. The run in lock costs 31.5 to
37.1 CPU-minutes (36.0 minutes on its own core in the clean-clone `.ci/run` of aeab557), half of
the tt bench, and CI is already over its CPU budget, so ss and ff are not measured and their stretch rows read "not
measured".

`benches/pfd_charge.sp` drives the detector, with its kit buffers and loads, into the P-path of
the oscillator cell at tt with VDDI held at N = 15's level, and prints the P-path's charge and BB
for each phase at the detector's inputs. It runs outside CI with `signoff sim
benches/pfd_charge.toml pfd_charge --corner tt` (about 12 CPU-minutes).

## Random jitter budget

The random jitter is an estimate. ngspice has no periodic noise analysis and its devices are
silent in transient, so `doorail/budget.py` carries the device noise that .noise gives at frozen
operating points to the 480 MHz output (N = 15, tt) through the ring's impulse sensitivity
function (ISF) and a linear model of the loop, and integrates it from 10 kHz to 16 MHz.

1. **ISF.** One transient of the extracted oscillator cell with its bias block, ACSC, level
   shifter and loads, at N = 15's code, trap at 200 steps a cycle, takes 30 charge kicks of 10 fC
   on P0 at phases spread over the cycle by the golden ratio, one kick of 20 fC and four of 30 fC
   on VDDI, five cycles apart. The shift that each kick leaves on P0's later edges, over one
   period and two offsets fitted around it, gives the ISF in seconds per coulomb. The other seven
   ring nodes take P0's ISF moved by their measured delay. The 20 fC kick must shift the edges by
   twice the 10 fC ISF at its phase, within 15 % of the largest shift, or the budget fails.
2. **Noise currents.** The eight ring nodes, VDDI and the level shifter's path are held at their
   transient values through noiseless 10 mΩ resistors at 16 phases of one cycle, and .noise
   (default solver) reads each device's noise current into each held node, flicker and white
   apart. The P-path is read once more with UP and DN both on. The divider, the detector with
   the reference buffer, and the corrector with its driver are each simulated on their own and
   frozen the same way at each net's crossing along the edge that matters (DIV's rise, UPB's
   fall and DN's rise with REF and DIV together, OUT's rise).
3. **Combination.** A device on a ring node gives Γ_eff = Γ·α, the node's ISF times its noise
   current density over the cycle, less VDDI's ISF times the same current where it is drawn from
   VDDI. White noise reaches the phase through the rms of Γ_eff over the cycle and flicker
   through its mean. A device that reaches VDDI alone (DCR, ACSC, bias) moves the ring through
   VDDI's ISF with its whole spectrum, and the P-path's noise counts only in its pulses (772 ps of
   each reference cycle). A net of an edge block moves its crossing by the charge that its noise
   current puts on it over half its swing, divided by the current that charges it, and the noise
   above half the edge rate folds into the band.

The sources reach the output through the loop, H = G / (z − 1 + G) a reference cycle with
G = g + K_BB·K_I·δ / (f_ref (z − 1)):

| source | path to CLK_OUT |
|---|---|
| ring, ACSC, DCR and P-path, bias into VDDI | 1 − H |
| divider, PFD and reference buffer | H, in time, so N times their phase in radians inside the band |
| corrector and driver, bias into the corrector | as it is |
| level shifter | as it is, which leaves out the loop's hold on its slow part |

Two gains set H. g is the P-path's gain a reference cycle, as the model's phase steps at N = 15
measure it (`g_step_n15`). K_BB = 4 / (π · dither) is the bang-bang detector's describing-function
gain for a small error riding on the limit cycle, taken as a sine of the model's peak-to-peak
dither at N = 15 (`dither_n15_ps`); K_I = 1/16 LSB a cycle is the lock gear at reset and δ one fine
LSB's share of f at the code. The reference is taken as noiseless. The limit cycle is
deterministic jitter and is printed beside the estimate, never inside it.

`make budget` runs the budget on the extracted cell at tt, with g and the dither from the
model's phase steps at N = 15 on the committed tt card, and writes `doc/runs/budget.txt` and the
plot below. The model bench runs the same budget at tt on its own characterisation and phase
steps, prints `rj_ps` and writes `phase_noise.csv` (offset, one column of dBc/Hz a source, total)
into its run folder. At ss and ff it prints no `rj_ps`, as the row holds tt alone.

The model bench at tt in the clean-clone run of 77968e2 (extracted oscillator cell, g = 0.332
and an 11.6 ps peak-to-peak dither from its own phase steps at N = 15) reads 6.38 ps:

| source | rms jitter, 10 kHz to 16 MHz | share of the power |
|---|---|---|
| ring | 1.01 ps | 2.5 % |
| ACSC | 6.17 ps | 93.7 % |
| DCR and P-path | 0.66 ps | 1.1 % |
| bias | 0.84 ps | 1.7 % |
| level shifter | 0.25 ps | 0.2 % |
| divider, PFD and reference buffer | 0.13 ps | 0.0 % |
| corrector and driver | 0.58 ps | 0.8 % |
| total, root sum of squares | 6.38 ps | |

Beside it stands the deterministic jitter of the BB limit cycle, 11.6 ps peak to peak. The ACSC
sets the estimate near 30 kHz, where the loop holds least, mostly through the 1/f noise of its
LPF1 resistor and its error amplifier's input pair (`notes/budget-acsc-low-offsets.md`).
`make budget` on a clean checkout of 63cf97a, which differs from 77968e2 in the docs, the
datasheet script and the budget's record alone, reads 7.99 ps (ACSC 7.73 ps), with g = 0.326 and a 57 ps dither from the
model's phase steps on the committed tt card, started from the card's static code. The larger
dither lowers the BB gain, so the integral path holds less at low offsets. The plot below is
that run's. The budget adds 219 CPU-s (3.7 CPU-minutes) to the model bench at tt, whose run
took 20.3 CPU-minutes in all, and `make budget` takes 4.9 CPU-minutes with its model run.

![phase noise by source, make budget](doc/runs/budget_phase_noise.png)

## Oscillator layout

The oscillator cell is drawn by `layout/dco.py`, a klayout.db script that places the kit's
PCells and draws every wire by hand. `make layout` draws it, runs signoff's drawn checks (DRC,
LVS, extraction) on `signoff/dco.toml`, the drawn ring alone at CORNER and then the loop on the
extracted cell; a failed step stops it with the step's name.

![layout of the oscillator cell](doc/dco_layout.png)

| part | place | contents |
|---|---|---|
| DCR array | top | the base row, the 15 band rows and the fine array as rows of W 0.25 µm, L 2.6 µm PMOS fingers, each replica row in the same row as its DCR row, on the same gate line for the base and band rows and on its own REPB line for the four copied fine bits; n-well ties every six rows |
| supply trunks | left of the DCR | VSS, VDD and VDDI on Metal3, from the DCR's rows down to the other parts |
| code lines | right of the DCR | VRDDI and one Metal3 line for each BANDB, FINEB and REPB port, labelled at the top edge |
| ring | left | the four stages in one column on one mirror axis (0, 3, 1, 2 from the top), so each P wire has an N twin of the same length; VDDI strap on top, VSS below, P outputs on the left edge and N on the right |
| P-path, sinks, decap | bottom | the DAC and its mirrors, the UP and DN outputs, VIC and R-VIC side by side, the replica shunt and the VDDI decap, with VDDI dropped onto the decap from a Metal4 bus |

Magic's extraction of the cell, which signoff checks, lists every one of its 4,821 fingers as a
device. The project's extraction (`layout/extract.tcl`, run by `make layout-view`) is the same
Magic run, capacitance only, with parallel fingers merged into one device each, so the extracted
cell costs the benches what the schematic costs. signoff matches it against the schematic and
checks its capacitance against its own extraction. Magic gives the body of the replica shunt's
rppd resistor a node of its own with only capacitance on it, which `layout/isolated_nodes.py`
merges into the node it couples to most. The planted layout fault (a poly bar drawn under the DCR
fingers of a row only, which leaves the replica fingers' gates open) is caught by LVS.

## Crossings

The corners of CI pair heat with slow transistors and cold with fast ones. `make crossings`
runs each block's shortest bench once, outside CI, at the crossings that the ranges also allow,
and writes `doc/runs/crossings.md`, a table generated by the target that names the commit it ran
on and the CPU-minutes of each run.

| crossing | transistors | supply | temperature | resistors, capacitors, HBT |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | −40 °C | wcs |
| ff_hot | ff | 1.14 V | 125 °C | bcs |
| ff_hot_high | ff | 1.26 V | 125 °C | bcs |
| ss_bcs | ss | 1.14 V | 125 °C | bcs |
| ff_wcs | ff | 1.26 V | −40 °C | wcs |

The passives' corner can be set only through a configuration's corners, so the crossings are
defined in `benches/crossings_corners.toml`, which `benches/crossings.toml` (the IP's
configuration and the plain decks of the bias, divider and PFD) and `benches/crossings_dco.toml`
(the drawn cell's) include. Both stay out of `signoff/`, which CI runs whole. The benches are
ring (the drawn oscillator cell), osc (oscillator, level shifter and 2/3 cells as its load), pump
(the P-path and the bias), psr (ACSC), duty (corrector), each without mismatch samples, the
plain decks `benches/bias.sp`, `benches/divider.sp` and `benches/pfd.sp`, and transfer (jitter
transfer of the whole IP on transistors, below). `ONLY=transfer,pump` reruns the benches named. `CORES` (default 3)
bounds the cores, and a bench that runs two decks side by side counts as two. A failed run stands
in the table as a failure and does not stop the target. The run of commit 2e2d007 took 64.2
CPU-minutes (1583 s on 3 cores), of which osc took 25.3, the PFD deck 13.8 and psr 11.3. None
of it is part of CI.

The divider, the PFD and the drawn oscillator cell meet every row there, including the
divider's ratio and release and the PFD's BB sign, which are rows of `benches/crossings.toml`.
The P-path current a unit, the corrector's duty and settling, and the supply rejection at ss_bcs
miss in that run, and the osc and psr benches could not characterise the ring at ss_cold. Each
case stands in `signoff/pending` under a key that begins with `crossings_`, with its cause, its
attempts and their figures in `notes/`.

The ring characterisation now holds again, for longer, every VDDI level whose window held too
few ring edges, and leaves out a level where the ring still gives no frequency, provided every
code it solves sits 0.05 V above that level. At tt, ss and ff no level is held again, so the decks
of CI are unchanged. At ss_cold the psr bench then meets supply rejection at 18.8 dB, and the osc
bench meets every row but the VDDI headroom of the top codes (0.2339 V against 0.25 V), which
needs DCR paths that gain less conductance at cold (psr and osc benches at ss_cold on bafa060,
extracted cell). `doc/runs/crossings.md` has not been generated again since.

Three designs were tried for each of the P-path current a unit, the corrector at the crossings and
the supply rejection at ss_bcs. Each met its own block's rows at the crossings, and each moved a
row of the model bench: the N = 15 bandwidth at ff, LOCK after a hop at ff or tt, or the overshoot
or the stale-entry relock at ss, both already open. None is in the design, and the figures stand
in the `crossings_` rows of `signoff/pending` and in `notes/`. The DCR rebuilt with a share of
rppd in every path, and a short switch at VDDI on the four lowest fine bits, meets every oscillator row at ss_cold and tt on the schematic (osc bench on branch commit
2059b5d). Drawn on branch commit aa77b8a, the cell reads SIGNOFF PASS on `signoff/dco.toml` at
84,465 µm² (64,809 µm² now), and the osc bench at ss_cold on that extracted cell meets every row,
with a VDDI headroom of 0.2738 V. The other benches have not run on it, and the loop's ip(N)
defaults need a new fit, so the design keeps the present cell and the headroom at ss_cold stays open.

### Loop bandwidth on transistors

The bandwidth rows are judged on the model at tt, ss and ff. The transfer bench
(`benches/transfer.py`) measures the loop on transistors: the whole IP, with the extracted
oscillator cell and every other block as its schematic, REF through 50 Ω with 150 ps edges and
phase-modulated by 100 ps tones at 1 and 3 MHz, CLK_OUT into 300 fF. It fits the model at the
corner, holds the fine code where that fit's loop settles, carried onto the transistors' code,
so the P-path alone closes the loop, nulls the restart error with short runs of the first
cycles, and reads the gain from REF to DIV at each tone over cycles 28 to 59 after the release.
Its rows ask |H(1 MHz)| ≥ 0.707 and |H(3 MHz)| ≤ 0.707 at N = 8 and 15, which put the −3 dB
point between 1 and 3 MHz wherever |H| falls with offset; the figure below is the bandwidth of
the first-order loop with the 3 MHz gain. Peaking is not measured there, since
|H| is read only at 1 and 3 MHz.

| corner | N = 8 | N = 15 | run |
|---|---|---|---|
| tt | 1.50 MHz | 2.13 MHz | aa35ab1 |
| ss | 1.32 | 1.13 | d903ead, gains read over cycles 40 to 71, no node shunts |
| ss_cold | 1.09 | 1.39 | aa35ab1 |
| ff_hot | 1.77 | 2.23 | aa35ab1 |
| ff_hot_high | 1.87 | 2.79 | aa35ab1 |
| ss_bcs | 1.44 | 1.14 | aa35ab1 |
| ff, ff_wcs | not run | not run | pending item crossings_transfer |

The runs are schematic with the extracted oscillator cell, with the P-path bias's ratio leg and
ip(N) of 5 and 30 (d903ead's design is aa35ab1's; only the bench changed), and each took 120 to
180 CPU-minutes. Every corner run meets all four rows. `notes/crossings-loop-bandwidth.md` has the
constant-gm bias's figures that the leg replaced (0.67 MHz at ss_cold and 3.13 MHz at
ff_hot_high), the analysis and the runs.

## Layout of the project

`circuits/` blocks, `layout/` the oscillator cell's layout script and extraction, `rtl/` logic,
`benches/` block benches and command benches, `model/`
behavioural model, `doorail/` measurements, run helpers and the noise budget, `tests/` unit tests
(`tests/cases/` own inputs, `tests/faults/` planted faults), `signoff/` configuration, locked
limits and the pending list, `doc/` design review and recorded runs, `notes/` design failures
with cause and fix.
