# ACSC: supply rejection at ss with bcs passives

At ss_bcs (ss, 125 °C, 1.14 V, bcs resistors and capacitors) the psr bench reads 10.38 dB
against the row's 12 dB, where ss with its own wcs passives reads 13.29 dB (`make crossings` on
commit 2e2d007 and a psr run at ss on the same commit, extracted cell). The bypassed deviation
is the same at both (8.86 MHz), and the compensated one grows from 1.92 to 2.68 MHz.

## Cause

Scratch runs of the psr bench at ss (125 °C, 1.14 V) split the passives:

| case | rejection | deviation, ACSC on |
|---|---|---|
| ss, wcs resistors and capacitors | 13.29 dB | 1.92 MHz |
| bcs resistors, wcs capacitors | 11.23 dB | 2.43 MHz |
| wcs resistors, bcs capacitors | 12.51 dB | 2.10 MHz |
| bcs resistors, bias resistor lengthened to 26.5 µA of bias | 11.31 dB | 2.42 MHz |
| wcs corner, XRL and XRH drawn at their bcs resistance | 12.16 dB | 2.19 MHz |
| wcs corner, XRSB drawn at its bcs resistance | 12.22 dB | 2.18 MHz |
| ss_bcs, XRL, XRH and XRSB drawn at their wcs resistance | 13.04 dB | 1.97 MHz |

The bias current does not cause the loss. The ACSC's own resistors do, with its capacitors adding
less. XRL with XCL and XRH with XCH set the two corners of the error path at 150 kHz at tt. Lower
resistance and capacitance raise both corners and add phase lead to the injected current at
1 MHz, so more of the tone is left after the cancellation. XRSB, the follower's load, sets the
follower's gain, which a lower resistance reduces.

## What was built

Three cells were built and run. Every run below is a `signoff sim` bench with the oscillator cell
extracted and the other blocks schematic. The figures before the change are those of the
clean-clone run of aeab557 unless another run is named.

Commit e6841c8 (branch acsc) draws XRL, XRH (rhigh) and XRSB (rppd) longer by the ratio of the wcs to the bcs
sheet resistance (183 µm, 225 µm and 15.9 µm), which lowers both corners to about 96 kHz at tt.
Commit 6bd1757 (d7bd16d on branch acsc4) keeps the 15.9 µm XRSB and draws XRL and XRH in rppd
instead (176 and 216 kΩ, 685 and 841 µm at 1 µm width), with the corners near 150 kHz at tt. Rppd
moves far less with its corner and with temperature than rhigh (see the note on LOCK after a hop
at ff). Commit 09d5646 (branch acsc4) draws XRH in rppd at 176 kΩ (685 µm), which is the rhigh resistor's
198 kΩ at ss, so the ACSC loop settles after a reset as it did there (see the note on the
stale-entry relock at ss).

| corner | XRL, rhigh 110 µm | XRH, rhigh 135 µm | XRL and XRH, rppd 685 µm | XRH, rppd 841 µm |
|---|---|---|---|---|
| tt | 163 kΩ | 200 kΩ | 176 kΩ | 216 kΩ |
| ss | 162 kΩ | 198 kΩ | 198 kΩ | 243 kΩ |
| ff | 142 kΩ | 174 kΩ | 157 kΩ | 193 kΩ |
| ss_bcs | 97 kΩ | 119 kΩ | 162 kΩ | 199 kΩ |

The resistances come from an operating-point run of each resistor on the kit's models at the
corner's resistor section and temperature, the 135 µm rhigh and 841 µm rppd resistors drawn and
the two shorter ones scaled from them by length.

| run | before | e6841c8 | 6bd1757 | 09d5646 |
|---|---|---|---|---|
| psr, ss_bcs | 10.38 dB (2e2d007) | 13.03 dB | 13.04 dB | 12.66 dB |
| psr, tt | 23.20 dB | 25.56 dB | 24.09 dB | 23.43 dB |
| psr, tt mismatch samples | 17.11 to 29.82 dB | 17.93 to 37.27 dB | not run | 17.19 to 30.09 dB |
| psr, ss | 13.30 dB | 15.03 dB | 14.57 dB | 14.23 dB |
| psr, ss mismatch samples | not run | 12.81 to 16.54 dB | not run | 12.24 to 15.59 dB |
| psr, ff | 28.42 dB | 31.80 dB | 29.89 dB | 28.93 dB (no samples) |
| psr window at tt, CI against three tone periods | −0.01 dB | −0.12 dB | not run | not run |
| model, LOCK after a hop, tt / ss / ff | 1.81 / 1.81 / 1.81 µs | 1.812 / 1.813 / 2.063 µs | not run / 1.813 / 1.812 µs | 2.436 (lower bound) / 1.813 / 1.812 µs |
| model, stale-entry relock, tt / ss / ff | 2.245 / 2.345 / 1.928 µs | 2.245 / 2.328 / 2.018 µs | not run / 2.963 (run's length; inside 200 ps at 2.376) / 2.018 µs | 2.245 / 2.345 / 1.963 µs |
| model, phase-step overshoot, tt / ss / ff | 2 / 4 / 2 LSB | 2 / 6 / 2 LSB | not run / 4 / 2 LSB | 2 / 4 / 2 LSB |
| model, relock 8 to 15 and 15 to 8, tt / ss / ff | 0.78, 0.97 / 0.84, 1.00 / 0.63, 0.91 µs | 0.78, 0.97 / 0.84, 1.00 / 0.63, 0.91 µs | not run / 0.84, 1.00 / 0.63, 0.91 µs | 0.66, 1.00 / 0.84, 1.00 / 0.63, 0.91 µs |
| model, N = 8 bandwidth, tt / ss / ff | 1.60 / 1.19 / 1.92 MHz | 1.518 / 1.349 / 1.788 MHz | not run / 1.25 / 1.757 MHz | 1.548 / 1.227 / 1.883 MHz |
| model, N = 15 bandwidth, tt / ss / ff | 1.94 / 1.15 / 2.64 MHz | 1.947 / 1.213 / 2.595 MHz | not run / 1.188 / 2.62 MHz | 1.939 / 1.225 / 2.689 MHz |
| model, cold start, tt / ss / ff | 18.4 / 16.2 / 23.9 µs | 16.44 / 16.19 / 25.88 µs | not run / 16.19 / 26.88 µs | 16.44 / 16.19 / 23.88 µs |
| model, random jitter at tt | 6.38 ps | 5.677 ps | not run | 6.132 ps |
| ACSC slow pole and residual decay at tt (fit) | 36.35 kHz, 2.04 µs (ab5a7a2) | 21.22 kHz, 2.68 µs | not run | 35.57 kHz, 2.13 µs |
| ACSC slow pole and residual decay at ss (fit) | 55.47 kHz, 0.561 µs (ab5a7a2) | 31.8 kHz, 0.691 µs | 42.93 kHz, 0.664 µs | 47.43 kHz, 0.647 µs |
| ACSC slow pole and residual decay at ff (fit) | 34.18 kHz, 4.66 µs (de51845, same build) | 20.17 kHz, 7.89 µs | 29.9 kHz, 5.32 µs | 32.94 kHz, 4.83 µs |
| loop bench at ss | 78.4 ps, 16.8 % | not run | not run | not run |
| osc bench at tt | every row met | not run | not run | not run |

The model bench on de51845 in the same build folder at ff read 1.812 µs for LOCK after a hop and
2.018 µs for the stale-entry relock, so the stale-entry figure at ff of this build differs from
the clean-clone run without any change to the ACSC. Peaking stays below 0.24 dB in every run.
At ss the residual decay is measured from the hop runs, and at ff it is taken from the slow pole,
because the fit measures no decay there.

The runs of 09d5646 took these CPU minutes: psr at ss_bcs 3.42, at tt with its ten samples
47.78, at ss with its ten samples 45.93, at ff 3.82; the model bench at ss 17.66, at ff
21.49 and at tt 21.25.

## Result

The longer rhigh cell meets supply rejection at ss_bcs and at every corner, but LOCK after a hop
at ff breaks (2.063 µs), because its slow ACSC loop leaves the residual decaying for 7.89 µs. The
rppd cell of 6bd1757 meets supply rejection at ss_bcs and keeps LOCK after a hop at 1.812 µs at
ff, but the stale-entry relock at ss, already unmet, prints 2.963 µs. Its phase settles one REF
cycle later than before, at 2.376 µs, and the bench's run then ends before the 20 cycles that
confirm it.

The rppd cell of 09d5646 meets supply rejection at ss_bcs with 0.66 dB to spare and keeps every
model row that was met at ss and ff, with the stale-entry relock at ss back at 2.345 µs.
At tt, LOCK after a hop breaks on that cell: the hop from N = 15 to 8 did not raise LOCK
within 2.41 to 2.44 µs of the release in any of the four restarts, against 1.81 µs before, while
the hop from 8 to 15 locks at 1.06 µs. The fit at tt reads the slow pole and the residual decay
close to those before (35.57 kHz and 2.13 µs against 36.35 kHz and 2.04 µs), so the cause is not
yet known, and 6bd1757 has no model run at tt to compare. The cell is therefore not a fix, and the
case stays open. Its psr window check, the loop bench at ss and the osc bench
at tt have not been run.
