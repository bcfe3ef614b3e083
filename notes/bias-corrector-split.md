# Bias: the corrector's own sum, runs on the split

The corrector's bias IB_DCC is taken from the PTAT and threshold sum of
`notes/bias-ptat-threshold-attempt.md`, with its output 7 % above the sum. IB_PP and IB_ACSC stay
on the constant-gm core, which is drawn exactly as before, start-up included. Commit 9608364 (branch dcc4) holds
the block (the devices of branch commit cea3882) and the bias deck with its cold power-up and
supply sweep. The duty and bias benches simulate every block as a schematic. The pump, loop and
osc benches simulate the extracted oscillator cell with the other blocks as schematics.

## Corrector

Duty bench on 9608364. The crossings ran as `make crossings` runs them (benches/crossings.toml,
no mismatch samples).

| corner | duty, worst run | mismatch samples | settling from park / low / high | CPU-min |
|---|---|---|---|---|
| tt | 50.59 % | 50.41 to 50.93 % in 10 | 0.112 / 0.196 / 0.183 µs | 30.79 |
| ss | 51.24 | 48.94 to 51.89 in 10 | 0.198 / 0.296 / 0.257 | 22.00 |
| ff | 49.63 | 49.47 to 50.42 in 8 of 10 | 0.084 / 0.159 / 0.189 | 21.87 |
| ss_cold | 50.69 | | 0.104 / 0.219 / 0.290 | 1.88 |
| ff_hot | 51.46 | | 0.143 / 0.249 / 0.150 | 1.60 |
| ss_bcs | 52.13 | | 0.178 / 0.269 / 0.171 | 1.78 |
| ff_wcs | 49.60 | | 0.100 / 0.254 / 0.279 | 2.42 |

Every row is met. The ff run was stopped after its eighth sample for lack of time, so samples 9
and 10 at ff have not run. The CPU-minutes of tt and ss count the nominal run and ten samples, and
those of ff the nominal run and eight. With the constant-gm bias the tt samples read 49.37 to
50.73 % (clean-clone run of aeab557).

## Bias and P-path

Bias deck on 9608364:

| corner | IB_ACSC = IB_PP | IB_DCC | settling to 1 % from EN / from a cold supply | bias power | CPU-min |
|---|---|---|---|---|---|
| tt | 19.85 µA | 21.86 µA | 0.09 / 0.15 µs | 131 µW | 0.09 |
| ss | 24.37 | 22.66 | 0.10 / 0.16 | 144 | 0.07 |
| ff | 18.08 | 21.03 | 0.07 / 0.13 | 127 | 0.09 |

IB_PP moves by −1.7 to −2.8 % from a pin at 0.6 V to 0.3 V, by +1.1 to +1.3 % to 1.0 V, and by
+1.6 to +1.8 % from 1.14 to 1.26 V of supply. From EN it overshoots by 1.5 % at tt and 17 % at ff,
against 3 % and 29 % for the constant-gm bias of main (bde8cb2) on the same deck, so the
overshoot is the constant-gm core's own. No row reads it.

The pump bench reads 33.66 to 41.79, 31.59 to 44.20 and 35.62 to 41.03 µA at tt, ss and ff
(0.36, 0.29 and 0.37 CPU-minutes), the figures of the constant-gm bias to four digits. The
planted fault `tests/faults/bias_pump_sink.patch`, applied to a copy of 9608364, reads 58.2 to
103 µA at tt, so pump_unit_high misses as the configuration expects (0.36 CPU-minutes).

## Loop at tt

The loop bench ran at tt on 9608364 and, as the control, on main (bde8cb2) in its own worktree
and build. Both builds extract the oscillator cell to the same netlist, byte for byte.

| figure | this bias | constant-gm bias (control) | row |
|---|---|---|---|
| lock error, last 20 of 40 cycles | 64.81 ps | 29.0 ps | at most 200 ps, met |
| model against transistors | 6.224 % | 6.65 % | at most 20 %, met |
| whole-IP power at 480 MHz | 6.197 mW | 6.13 mW | at most 22 mW, met |
| CLK_OUT duty | 50.20 % | 50.17 % | 47 to 53 %, met |
| shortest high / low pulse | 882 / 654.4 ps | 881.8 / 629.4 ps | at least 520 ps, met |
| reference spur, static phase | −36.73 dBc, 24.41 ps | −36.86 dBc, 21.98 ps | −35 dBc, 40 ps, met |
| integral path sign | right way | right way | met |
| CPU-minutes | 94.00 | 85.24 | |

The control reproduces the clean-clone run of aeab557 in every figure, and this branch reproduces
the figures of cea3882, so the rise of the lock error comes from the bias and not from the run.

The lock error is the worst of six model runs, and here it is the N = 8 run that starts early by
one output period plus 1 ns. The transistor decks differ little (first error at N = 8 249.9
against 246.7 ps, at N = 15 1654 against 1661 ps), and the two fitted cards agree to seven digits
in the ring and to about 0.1 % in the P-path's coefficients. The corrector's integrator is preset
to 0.714 V at N = 8 against 0.719 V, and the extra 61 µW of the bias shows in the power. The model
then holds N = 8 at fine 686 on this card and at 685 on the control's, and the run starts from
that code. Scratch runs of that model case alone (build/cross, not timed) read:

| card | start at fine 686 | start at fine 685 |
|---|---|---|
| this bias | 64.81 ps | 29.00 ps |
| constant-gm bias | 34.80 ps | 29.00 ps |

From fine 686 the error stays negative for some 28 cycles, and the gear climbs as it crosses zero.
On this card the fine code runs to 669 and back to 684, with the error peaking at +64.8 ps; on the
control's card it runs only to 677, with +28.0 ps. The figure therefore rests on whether the hop
gear climbs one step more at the end of a long one-sided run, which a one-code change of the
model's held code and a 0.1 % change of the fit decide. The row keeps 135 ps of margin.

## Oscillator at tt

The osc bench at tt on 9608364 reads the clean-clone figures of aeab557 and meets every row:
lowest band 139.7 MHz, highest 799.3 MHz, overlap 22.4 %, VDDI headroom 0.305 V, worst fine step
0.022 % and landing margin 0.053 (9.99 CPU-minutes).

## Model at tt

The model bench at tt on 9608364 (20.49 CPU-minutes, exit 1) misses LOCK after a hop at
2.434 µs against at most 2 µs, where the clean-clone run of aeab557 reads 1.81 µs. The stale-entry
relock reads 2.245 µs, as on main, and misses as before. Every other row is met: N = 8 / 15
bandwidth 1.623 / 1.94 MHz, relock 0.657 / 0.973 µs, phase-step overshoot 2 LSB, cold start
16.44 µs, random jitter 6.34 ps. The model bench was not run on main on this build, and its ss
and ff runs and the psr bench at tt were not run, for lack of time.

## Outcome

The split is not kept as it stands. The corrector's rows hold at every corner and crossing, but
LOCK after a hop at tt, met on main, misses on the model fitted with this bias, as the lock error
at tt moved with the same fit. Why the fit's small move costs 0.6 µs there has not been found.
IB_PP is the constant-gm bias's again, so crossings_pump_unit stays open.
