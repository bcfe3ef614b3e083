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

Two cells were built and run. Every run below is a `signoff sim` bench with the oscillator cell
extracted and the other blocks schematic. The figures before the change are those of the
clean-clone run of aeab557 unless another run is named.

Commit e6841c8 draws XRL, XRH (rhigh) and XRSB (rppd) longer by the ratio of the wcs to the bcs
sheet resistance (183 µm, 225 µm and 15.9 µm), which lowers both corners to about 96 kHz at tt.
Commit 6bd1757 keeps the 15.9 µm XRSB and draws XRL and XRH in rppd instead (176 and 216 kΩ,
685 and 841 µm at 1 µm width), with the corners near 150 kHz at tt. Rppd moves far less with
its corner and with temperature than rhigh (see the note on LOCK after a hop at ff).

| run | before | e6841c8 | 6bd1757 |
|---|---|---|---|
| psr, ss_bcs | 10.38 dB (2e2d007) | 13.03 dB | 13.04 dB |
| psr, tt | 23.20 dB | 25.56 dB | 24.09 dB |
| psr, tt mismatch samples | 17.11 to 29.82 dB | 17.93 to 37.27 dB | not run |
| psr, ss | 13.30 dB | 15.03 dB | 14.57 dB |
| psr, ss mismatch samples | not run | 12.81 to 16.54 dB | not run |
| psr, ff | 28.42 dB | 31.80 dB | 29.89 dB |
| psr window at tt, CI against three tone periods | −0.01 dB | −0.12 dB | not run |
| model, LOCK after a hop, tt / ss / ff | 1.81 / 1.81 / 1.81 µs | 1.812 / 1.813 / 2.063 µs | not run / 1.813 / 1.812 µs |
| model, stale-entry relock, tt / ss / ff | 2.245 / 2.345 / 1.928 µs | 2.245 / 2.328 / 2.018 µs | not run / 2.963 / 2.018 µs |
| model, phase-step overshoot, tt / ss / ff | 2 / 4 / 2 LSB | 2 / 6 / 2 LSB | not run / 4 / 2 LSB |
| model, relock 8 to 15 and 15 to 8, tt / ss / ff | 0.78, 0.97 / 0.84, 1.00 / 0.63, 0.91 µs | 0.78, 0.97 / 0.84, 1.00 / 0.63, 0.91 µs | not run / 0.84, 1.00 / 0.63, 0.91 µs |
| model, N = 8 bandwidth, tt / ss / ff | 1.60 / 1.19 / 1.92 MHz | 1.518 / 1.349 / 1.788 MHz | not run / 1.25 / 1.757 MHz |
| model, N = 15 bandwidth, tt / ss / ff | 1.94 / 1.15 / 2.64 MHz | 1.947 / 1.213 / 2.595 MHz | not run / 1.188 / 2.62 MHz |
| model, cold start, tt / ss / ff | 18.4 / 16.2 / 23.9 µs | 16.44 / 16.19 / 25.88 µs | not run / 16.19 / 26.88 µs |
| model, random jitter at tt | 6.38 ps | 5.677 ps | not run |
| ACSC slow pole and residual decay at ff (fit) | 34.18 kHz, 4.66 µs (de51845, same build) | 20.17 kHz, 7.89 µs | 29.9 kHz, 5.32 µs |

The model bench on de51845 in the same build folder at ff read 1.812 µs for LOCK after a hop and
2.018 µs for the stale-entry relock, so the stale-entry figure at ff of this build differs from
the clean-clone run without any change to the ACSC. Peaking stays below 0.24 dB in every run.

## Result

The longer rhigh cell meets supply rejection at ss_bcs and at every corner, but LOCK after a hop
at ff breaks (2.063 µs), because its slow ACSC loop leaves the residual decaying for 7.89 µs. The
rppd cell meets supply rejection at ss_bcs and keeps LOCK after a hop at 1.812 µs at ff, but the
stale-entry relock at ss, already unmet, moves from 2.328 to 2.963 µs. Neither cell is a fix
yet, and the case stays open. The rppd cell still needs the psr mismatch runs and window check,
the model bench at tt and the loop and osc benches.
