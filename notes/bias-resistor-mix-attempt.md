# Bias: the P-path's current from a resistor ratio

The P-path's current a unit leaves 30 to 50 µA at the crossings because the constant-gm current
spreads 1.34 times over the resistor corners and 1.86 times from −40 to 125 °C
(`notes/crossings-bias-current-spread.md`). The second attempt found that no sum of the
constant-gm, PTAT and threshold currents holds tt, ss and ff within 8 % of their present values,
because each spreads 1.24 times or more over the rppd corners (`notes/bias-p-path-trim-attempt.md`).
This attempt attacks the resistor itself. IB_PP was taken from a copy of the core current scaled
by the ratio of an rhigh resistor to an rppd one, and the pump bench met both rows at tt, ss, ff
and the four crossings, but the phase-step overshoot at ss rose from 4 to 17 LSB, so the leg is
not in the design. IB_ACSC and IB_DCC stayed the core's copies throughout.

## The kit's resistors

The figures come from the kit's ngspice corner library and resistor models.

| material | sheet resistance typ / bcs / wcs (Ω/□) | wcs / bcs | tc1, tc2 | R at 125 °C / R at −40 °C |
|---|---|---|---|---|
| rsil | 7.0 / 6.02 / 7.98 | 1.326 | +3100 ppm/K, +0.3 ppm/K² | 1.646 |
| rppd | 260 / 234 / 286 | 1.222 | +170 ppm/K, +0.4 ppm/K² (heads −950 ppm/K) | 1.030 |
| rhigh | 1360 / 1020 / 1700 | 1.667 | −2300 ppm/K, +2.1 ppm/K² | 0.683 |

One library section sets all three materials to the same corner, so they move together. A
series or parallel mix therefore spreads between its materials' spreads and never less than
rppd's 1.222. A resistor mix in the constant-gm core cannot narrow the core's spread: rsil
flattens its temperature law but widens the spread, and rhigh widens both. The ratio of two
materials spreads less than either (rhigh over rppd 1.364, rsil over rppd 1.085, rhigh over rsil
1.257). A current I_core × R_a / R_b cancels the core's spread when R_a spreads more than R_b.
With rhigh over rppd, 1.34 / 1.364 leaves 0.98 over the corners, and the ratio falls 0.66 times
from −40 to 125 °C, which takes the core's 1.86 down to 1.23.

## What the windows ask

The IB_PP window of each corner is the one tabled in `notes/bias-p-path-trim-attempt.md`. Its
tightest pair is ss_cold (at least 18.2 µA) against ff_hot (at most 24.3 µA), so IB_PP may rise at
most 1.335 times between them, against 2.55 for the core. An ideal rhigh over rppd copy gives
1.24, but it moves ss 11 % below tt against the core's ratio, because ss is hot and the ratio falls
with heat. A linear program over the core, the ideal ratio copy and the second attempt's
threshold and PTAT currents (measured at the seven points) leaves the best mix 5.5 % from the
present values at tt, ss and ff, and 4.3 % with a tenth of rsil in the ratio, with tt high and ss
low in every solution.

## The block

| device | size | reason |
|---|---|---|
| XMRS, XMRSC | 6 / 1 µm, 6 / 0.5 µm | a cascoded copy of the core current, like the output sinks |
| XMRI | 120 / 1 µm in 600 fingers of 0.2 µm | diode of the pair; narrow fingers raise its threshold at ss more than at ff |
| XRH | rhigh 0.5 / 4.5 µm | about 0.29 V at tt under the core current |
| XMRO | 100 / 1 µm in 8 fingers | the pair's output, near weak inversion |
| XRP | rppd 1 / 51.4 µm | sets IB_PP near 20 µA at tt |
| XMRD, XMRDC | 6 / 1 µm, 6 / 0.5 µm | cascoded diode that XMPP and XMPPC copy |

The pair is a source-degenerated mirror, so its gain is XRH over XRP where the resistor drops
swamp the two gate-source voltages. The drop is only about 0.3 V, because the input leg must
leave the copy's cascode 0.37 V at ss_cold (1.14 V). The gate-source difference of a wide pair
then takes 9 to 13 mV back at the far corners, about a twentieth of the drop. The narrow fingers
of XMRI put back part of that, and lift ss against ff by about 60 mV of threshold
difference (PMOS 0.15 µm fingers against one wide finger at 20 µA: −22 mV at tt, +3 at ss, −55 at
ff). Two power-down clamps hold ratio_in at VDD and gate_r at VSS.

## Candidates screened

Each candidate was first screened with operating points of the bias alone, each output loaded
with the receiving block's diode (scratch decks, schematic, about 0.02 CPU-minutes a corner). The
"scaled" figures multiply IB_PP by the one factor that best centres tt, ss and ff on 19.8, 24.4
and 18.1 µA. The margin is the least distance into the IB_PP windows.

| candidate | tt / ss / ff from present | least margin | ff_hot / ss_cold | verdict |
|---|---|---|---|---|
| core resistor of rppd with rsil or rhigh in series | not drawn | | | rejected on paper, the spread stays above 1.222 |
| NMOS pair, rhigh 6.7 µm, rppd 76 µm, PMOS return mirror | +5.1 / −11.0 / +6.9 % | −4.1 % | 1.39 | rejected, the return mirror adds 3 to 4.5 % at 1.26 V |
| PMOS pair 160 µm, rhigh 3.5 µm, rppd 40 µm | +4.2 / −7.8 / +4.1 % | −4.6 % | 1.42 | rejected |
| 0.25 µm input fingers (below) with rsil in series with rhigh, 5 to 20 % of XRH | +5.1 to +5.7 / −3.1 to +1.2 / −2.4 to −5.9 % | −2.0 to −11.4 % | 1.39 to 1.60 | rejected, rsil raises the heat gain that ss_cold forbids |
| narrow input fingers 0.25 µm, 120 µm, output 160 µm, rhigh 5 µm, rppd 57.1 µm | +5.7 / −4.9 / −1.4 % | −0.2 % | 1.319 | pump bench run, misses at ss_cold |
| narrow input fingers 0.2 µm, 120 µm, output 100 µm, rhigh 4.5 µm, rppd 51.4 µm | +5.4 / −4.3 / −3.0 % | +1.7 % | 1.262 | drawn, commit 5660c93 |

## Runs

Every figure below is on the schematic bias. The pump bench simulates the extracted oscillator
cell (built in this folder from `layout/dco.py`, 2.06 CPU-minutes). The crossings ran as
`doorail/crossings.py` runs them (`signoff sim benches/crossings.toml pump --corner C --samples 0
-j 1`), one at a time.

Pump bench, commit 5660c93 (current a unit of ip over VDDI 0.45 V to VDD − 0.25 V):

| corner | IB_PP | UP | DN | constant-gm bias, UP and DN | verdict | CPU-min |
|---|---|---|---|---|---|---|
| tt | 20.88 µA | 34.80 to 42.17 µA | 42.54 to 43.78 µA | 33.66 to 41.79 µA | met | 0.52 |
| ss | 23.35 | 31.02 to 39.38 | 40.27 to 42.95 | 31.59 to 44.20 | met | 0.38 |
| ff | 17.55 | 34.83 to 39.80 | 38.65 to 39.93 | 35.62 to 41.03 | met | 0.46 |
| ss_cold | 18.51 | 30.34 to 34.65 | 36.24 to 36.70 | 23.38 to 26.53 | met | 1.63 |
| ff_hot | 23.35 | 36.61 to 46.41 | 44.88 to 48.53 | 42.94 to 62.39 | met | 0.37 |
| ss_bcs | 24.31 | 31.56 to 40.27 | 41.31 to 44.14 | 35.00 to 51.98 | met | 0.46 |
| ff_wcs | 18.35 | 36.00 to 41.37 | 40.27 to 41.57 | 28.98 to 32.35 | met | 0.40 |

The constant-gm column comes from the clean-clone run of aeab557 at tt, ss and ff and from
`make crossings` on 2e2d007 at the crossings. IB_PP stands 5.4 % above the constant-gm bias at
tt, 4.3 % below it at ss and 3.0 % below it at ff.

The 0.25 µm candidate (scratch, not committed) read 34.85 to 43.87 µA at tt, 30.94 to 42.78 at
ss, 35.26 to 40.52 at ff, 29.93 to 36.05 at ss_cold (pump_unit_low missed), 37.10 to 49.52 at
ff_hot, 31.51 to 44.01 at ss_bcs and 36.43 to 42.18 at ff_wcs (4.29 CPU-minutes for the seven).
The UP current at ss_cold and the DN current at ff_hot follow IB_PP closely, so the drawn block
has about 1.1 % of IB_PP to spare at ss_cold and 3.0 % at ff_hot.

Bias deck, commit 5660c93 (about 0.04 CPU-minutes a corner):

| corner | IB_PP | settling within 1 % from EN | overshoot | bias power | change from 0.6 V to 0.3 V / 1.0 V |
|---|---|---|---|---|---|
| tt | 20.88 µA | 0.133 µs | 1.7 % | 118.6 µW | −1.9 / +1.4 % |
| ss | 23.35 | 0.139 | 0.2 | 136.3 | −2.7 / +1.1 |
| ff | 17.55 | 0.085 | 3.8 | 111.1 | −1.7 / +1.3 |
| ss_cold | 18.51 | 0.304 | 2.2 | 80.1 | −4.3 / +3.3 |
| ff_hot | 23.35 | 0.086 | 0.2 | 175.4 | −2.8 / +0.8 |
| ss_bcs | 24.31 | 0.123 | 0.2 | 174.9 | −3.0 / +0.8 |
| ff_wcs | 18.35 | 0.126 | 0.4 | 90.6 | −3.6 / +2.6 |

The constant-gm bias alone reads 0.083 µs, 13.7 % and 70.3 µW at tt on the same deck. IB_ACSC
and IB_DCC read the constant-gm values to four digits everywhere. From 1.14 to 1.26 V of supply
IB_PP rises by 2.2 to 4.6 % (scratch operating points), against 1.8 to 2.7 % for the core copies.

The planted fault `tests/faults/bias_pump_sink.patch`, which now copies the XMRD stack four times,
applied to a copy of 5660c93 reads 58.63 to 104.4 µA at tt, so pump_unit_high misses as the
configuration expects (0.62 CPU-minutes).

The model bench ran at ff and ss on a copy of 5660c93 whose bench runner was set to one deck at a
time, which changes no figure. The constant-gm figures at ff come from the control run of
`notes/bias-p-path-trim-attempt.md` (another build of the cell) and those at ss from the
control run of the constant-gm bias on the same copy and build (17.87 CPU-minutes).

| figure | ff, this bias | ff, constant-gm | ss, this bias | ss, constant-gm | row |
|---|---|---|---|---|---|
| g at N = 8 / 15 | 0.370 / 0.470 | 0.375 / 0.481 | 0.266 / 0.245 | 0.272 / 0.249 | |
| N = 8 / 15 bandwidth | 1.864 / 2.568 MHz | 1.901 / 2.641 MHz | 1.217 / 1.143 MHz | 1.192 / 1.147 MHz | 1 to 3 MHz, met |
| peaking at N = 15 | 0.005 dB | | 0.48 dB | 0 dB | at most 2 dB, met |
| LOCK after a hop | 1.812 µs | 1.812 µs | 1.813 µs | 1.813 µs | at most 2 µs, met |
| phase-step overshoot | 2 LSB | 2 LSB | 17 LSB | 4 LSB | at most 2 LSB, missed at ss |
| relock from an entry 0.5 % off | 2.018 µs | 2.018 µs | 2.345 µs | 2.345 µs | at most 2 µs, missed as before |
| cold start | 26.88 µs | 24.88 µs | 16.19 µs | 16.19 µs | at most 30 µs, met |
| CPU-minutes | 20.99 | 16.63 | 18.20 | | |

At ss the overshoot comes from the steps up (12 LSB at N = 8, 17 at N = 15), while the steps
down read 2. The random-jitter row is judged at tt alone and was not run. It
matters here, because rhigh carries the kit's largest flicker coefficient and XRH's noise reaches
IB_PP.

On the same build the constant-gm bias reads 4 LSB at ss (4 and 2 LSB up at N = 8 and 15), as in
the clean-clone run of aeab557, so the rise to 17 LSB comes from IB_PP, 4.3 % lower at ss. The
phase step up at ss is that sensitive to g, because the second attempt read 9 LSB with IB_PP 9.5 %
lower. The loop, psr, osc and duty benches were not run, because the model bench missed a row.

## Combining with the corrector's sum

The corrector's branch draws the PTAT core, the threshold loop and their cascode line beside the
constant-gm core and moves only XMDCC and XMDCCC onto them. This leg touches only the core's
gate_n and cascode lines, XMPP and XMPPC, so the two sit side by side. A merge conflicts in the
text of the power-down clamps, the output sinks, the wire loads and the planted fault's hunk,
whose context must take both changes. The combined bias draws the sum of both additions, and
the corrector's bias deck (settling from 10 ns means, a cold supply ramp, the supply from 1.14 to
1.26 V) must then run on the combined block at tt, ss, ff and the four crossings.

## Outcome

The rhigh over rppd leg is not kept. It is the first bias here that holds the P-path's current a
unit inside 30 to 50 µA at tt, ss, ff and the four crossings while LOCK after a hop at ff stays at
1.812 µs, but its 4.3 % lower current at ss lifts the phase-step overshoot there from 4 to 17 LSB
(row at most 2, already open at 4). The shape of the windows leaves tt high and ss low against the
constant-gm values in every mix that was found, so ss cannot be restored without losing ss_cold.

A current that is higher at ss, relative to tt, than this leg gives and no lower at ss_cold is
still needed. With an ideal ratio, free of the pair's gate-source difference (an amplifier holding
deg_out at deg_in), the best mix found still sits 4.3 % from the constant-gm values, so the
overshoot at ss would have to tolerate a few percent of IB_PP before any ratio leg can be kept.
The block stays in commit 5660c93 on branch pump3, and the branch returns to the constant-gm IB_PP after it.
