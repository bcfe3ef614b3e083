# Bias: the P-path's own sum, tried and not kept

The second attempt at the crossings (`notes/crossings-bias-current-spread.md`) gives the P-path
a sum of its own, apart from the corrector's. It holds the P-path's current a unit inside 30 to
50 µA at every corner and crossing and the corrector's rows everywhere, but it raises the
P-path's current at ff by 9 % and lowers it at ss by 9 %, and LOCK after a hop at ff then misses
its row. It is not
in the design.

## The block tried

The bias keeps the constant-gm core, start-up and IB_ACSC exactly as before. Beside it sit the
PTAT core and threshold loop of the first attempt (`notes/bias-ptat-threshold-attempt.md`), with
their own start-up and cascode line. IB_DCC is the first attempt's sum (a quarter PTAT, three
quarters threshold current at tt, output 7 % above the sum). IB_PP comes from a second sum,
0.37 of the constant-gm core current (XMSG on gate_p) and 0.88 of the threshold current (XMST on
gate_c). The constant-gm part carries the process and temperature spread that the loop's ip
defaults were set on, and the threshold part, which rises at ss and falls with heat, pulls the
crossings in.

## How the mix was chosen

The pump bench's deck was run with its bias replaced by a current sink into IB_PP, from 12 to
34 µA in 2 µA steps (scratch decks, extracted cell, about 1.3 CPU-minutes a corner). The P-path
draws no passives, so ss_bcs reads as ss and ff_wcs as ff. The IB_PP that keeps UP and DN inside
30 to 50 µA is:

| corner | IB_PP for 30 µA least | IB_PP for 50 µA most | constant-gm bias |
|---|---|---|---|
| tt | 16.8 µA | 24.1 µA | 19.8 µA |
| ss, ss_bcs | 21.7 | 30.0 | 24.4, 32.5 |
| ff, ff_wcs | 14.5 | 22.4 | 18.1, 13.9 |
| ss_cold | 18.2 | 25.9 | 13.1 |
| ff_hot | 16.7 | 24.3 | 33.4 |

UP sets the lower bound and DN the upper one. The windows are wider than the fixed-ratio
estimate of the earlier note, because UP runs short of headroom less at low current. The three
currents on hand, measured in the first attempt's block at each corner (scratch operating
points, schematic), behave as follows:

| current | ss / ff at −40 °C, wcs | ss / ff at 125 °C, bcs | 125 / −40 °C at ss, wcs | 125 / −40 °C at ff, bcs | bcs / wcs at ss, 125 °C |
|---|---|---|---|---|---|
| constant-gm | 0.95 | 0.97 | 1.86 | 1.85 | 1.34 |
| PTAT | 0.87 | 0.93 | 1.75 | 1.65 | 1.24 |
| threshold | 1.49 | 1.56 | 0.88 | 0.85 | 1.29 |

To keep tt, ss and ff at the constant-gm values, ss must stay near 24.4 µA while ss_bcs stays
below 30.0 µA, which needs a bcs / wcs ratio of at most 1.23. Each of the three currents has
1.24 or more. The best non-negative mix of the three (a grid over the three weights, linear in the
currents) leaves tt, ss and ff at least 8 % from the constant-gm values with no margin at the
crossings. Held to DN's range alone, as if UP matched DN at every VDDI, the best mix is still
8 % off, because the upper bounds at ff_hot and ss_bcs come from DN. A flatter UP therefore does
not free the room by itself. The drawn block takes a mix near that one, with 0.25 µA of margin in
the screen.

## Runs

Commit 26cfa16 holds the block, and 2a16e21 adds the start-up fix of
`notes/bias-startup-cascode-sense.md`, which leaves every operating point where it was (the
pump bench at tt reads the same to four digits on both). Every figure below is on the schematic
bias. The pump, psr, osc, loop and model benches simulate the extracted oscillator cell.

Pump bench (26cfa16, current a unit of ip over VDDI 0.45 V to VDD − 0.25 V):

| corner | IB_PP | UP | DN | constant-gm bias, UP and DN | verdict | CPU-min |
|---|---|---|---|---|---|---|
| tt | 20.54 µA | 34.43 to 41.59 µA | 41.93 to 43.13 µA | 33.66 to 41.79 µA | met | 0.29 |
| ss | 22.08 | 30.25 to 38.13 | 38.84 to 41.30 | 31.59 to 44.20 | met | 0.21 |
| ff | 19.64 | 37.88 to 43.93 | 42.92 to 44.28 | 35.62 to 41.03 | met | 0.37 |
| ss_cold | 19.72 | 31.71 to 36.57 | 38.41 to 38.93 | 23.38 to 26.53 | met | 0.35 |
| ff_hot | 23.54 | 36.77 to 46.67 | 45.14 to 48.84 | 42.94 to 62.39 | met | 0.16 |
| ss_bcs | 28.80 | 33.66 to 43.73 | 45.41 to 48.87 | 35.00 to 51.98 | met | 0.16 |
| ff_wcs | 15.43 | 31.53 to 35.53 | 34.27 to 35.47 | 28.98 to 32.35 | met | 0.43 |

The constant-gm column comes from the clean-clone run of aeab557 at tt, ss and ff and from
`make crossings` on 2e2d007 at the crossings (pump bench, extracted cell).

The planted fault `tests/faults/bias_pump_sink.patch`, applied to a copy of 26cfa16, reads 58.49
to 103.9 µA at tt, so pump_unit_high misses as the configuration expects.

Bias deck (2a16e21): IB_ACSC is the constant-gm bias's to four digits at every corner and
crossing, and IB_DCC the first attempt's. IB_PP settles within 1 % in 0.08 to 0.14 µs from EN and
in 0.10 to 0.22 µs from a cold supply ramp. It moves by −1.8 to −4.8 % from a pin at 0.6 V to
0.3 V, by +0.8 to +3.8 % to 1.0 V, and by +1.6 to +1.7 % from 1.14 to 1.26 V of supply. The bias
draws 118 to 221 µW (155 µW at tt), against 44 to 112 µW for the constant-gm bias alone at the
crossings (make crossings on 2e2d007). In power-down it draws at most 0.64 µA (ff_hot).

Model bench at ff (26cfa16), with the constant-gm bias on the same build of the cell as the
control (`signoff sim` on a copy of main):

| figure | this bias | constant-gm bias | row |
|---|---|---|---|
| g at N = 8 / 15 | 0.391 / 0.509 | 0.375 / 0.481 | |
| N = 8 / 15 bandwidth | 1.962 / 2.794 MHz | 1.901 / 2.641 MHz | 1 to 3 MHz, met |
| LOCK after a hop | 2.063 µs, missed | 1.812 µs | at most 2 µs |
| phase-step overshoot | 1 LSB | 2 LSB | at most 2 LSB, met |
| relock from an entry 0.5 % off | 1.830 µs, met | 2.018 µs, missed | at most 2 µs |
| cold start | 25.88 µs | 24.88 µs | at most 30 µs, met |
| CPU-minutes | 16.98 | 16.63 | |

Model bench at ss (26cfa16, 13.76 CPU-minutes): the N = 8 / 15 bandwidth reads 1.207 / 1.004 MHz
with 0.88 dB of peaking at N = 15 (1.192 / 1.147 MHz and 0 dB in the clean-clone run of aeab557),
g 0.256 / 0.238, the phase-step overshoot 9 LSB (4), the relock from an entry 0.5 % off 2.345 µs
(2.345), LOCK after a hop 1.813 µs (1.813) and the cold start 17.19 µs (16.19).

Duty bench (2a16e21 with the bench fix of 903bab4, no mismatch samples): every row is met at
every corner and crossing.

| corner | duty, worst run | settling from park / low / high | CPU-min |
|---|---|---|---|
| tt | 50.59 % | 0.112 / 0.196 / 0.223 µs | 1.64 |
| ss | 51.24 | 0.198 / 0.296 / 0.257 | 1.61 |
| ff | 49.63 | 0.084 / 0.163 / 0.189 | 1.71 |
| ss_cold | 50.69 | 0.104 / 0.219 / 0.290 | 1.81 |
| ff_hot | 51.46 | 0.143 / 0.249 / 0.150 | 1.47 |
| ss_bcs | 52.13 | 0.178 / 0.269 / 0.171 | 1.43 |
| ff_wcs | 49.60 | 0.100 / 0.254 / 0.279 | 1.87 |

The first duty run at ff exited 1 on the bench's run-end check and took 1.73 CPU-minutes
(`notes/dcc-bench-run-end-rounding.md`). The loop, psr and osc benches were not run, because
the model bench missed a row.

## Outcome

The P-path's sum is not kept. LOCK after a hop at ff, met at 1.812 µs with the constant-gm bias
on the same build, reads 2.063 µs, eight reference cycles later. The first attempt read 2.062 µs
there with ip(15) lowered. The N = 15 bandwidth at ss also falls to 1.004 MHz against its floor
of 1. The mix cannot come closer to the constant-gm values with these three currents.

Holding the P-path at the crossings needs a current whose resistor spread stays below 1.23 while
it rises at ss by 1.23 or more at a fixed temperature and by at most 1.34 from −40 to 125 °C.
The other route is a DN current a unit that falls less with heat at ss and ff. A flatter UP alone
does not give enough room.

## The split on the branch

The corrector's sum met every duty row at every corner and crossing, so commit b3498a2 puts
IB_PP back on the constant-gm core beside IB_ACSC and leaves only IB_DCC on the PTAT and
threshold sum. Commit cea3882 returns XMS2 to gate_n, so the constant-gm core is drawn exactly
as before. IB_ACSC and IB_PP then read the constant-gm values to four digits at every corner
and crossing (bias deck), and the pump bench reads 33.66 to 41.79, 31.59 to 44.20 and 35.62 to
41.03 µA at tt, ss and ff, as before (0.24, 0.22 and 0.26 CPU-minutes). The planted fault,
applied to a copy of b3498a2, reads 103 µA at tt and misses pump_unit_high. The bias draws 99 to
188 µW (131 µW at tt), and IB_PP settles within 1 % in 0.06 to 0.24 µs from EN (0.19 µs at
ss_cold with the constant-gm bias alone on the same deck).

Loop bench on cea3882 (extracted cell, the bias and the other blocks on the schematic), against
the clean-clone run of aeab557 on the constant-gm bias:

| figure | tt | ff | aeab557 tt / ff | row |
|---|---|---|---|---|
| lock error, last 20 of 40 cycles | 64.81 ps | 82.59 ps | 29.0 / 84.3 ps | at most 200 ps, met |
| model against transistors | 6.224 % | 2.317 % | 6.65 / 2.334 % | at most 20 %, met |
| whole-IP power at 480 MHz | 6.197 mW | 6.213 mW | 6.13 mW at tt | at most 22 mW, met |
| CLK_OUT duty | 50.20 % | 49.94 % | 50.17 / 49.90 % | 47 to 53 %, met |
| shortest high / low pulse | 882 / 654.4 ps | 858.3 / 617.5 ps | 882 / 629, 858 / 583 ps | at least 520 ps, met |
| integral path sign | right way | right way | right way | met |
| reference spur, static phase | −36.73 dBc, 24.41 ps | not measured | −36.86 dBc, 21.98 ps | −35 dBc, 40 ps, met |
| CPU-minutes | 64.68 | 32.01 | | |

The lock error at tt rose from 29.0 to 64.81 ps. The run was not repeated on the constant-gm
bias on this build, so how much of that comes from the fit of this build of the cell is not
known. At ss (24.08 CPU-minutes) every row is met: lock error 75.54 ps (78.4 in aeab557), model
against transistors 17.01 % (16.84), power 6.332 mW, CLK_OUT duty 50.37 % (50.38), shortest high
and low pulse 933.4 and 746.1 ps (933 and 764), integral path the right way.

The split closes the corrector's crossings and leaves the P-path's crossings open, because
IB_PP is the constant-gm bias's again. The duty figures above were run on 2a16e21, whose corrector
sum, cascode line and IB_DCC sink are the same devices as on cea3882. The duty, model, psr and
osc benches were not run again on cea3882.

The split's own commit on branch dcc4 ran the duty bench at every corner and crossing, and the
loop bench at tt beside a control on main: `notes/bias-corrector-split.md`.
