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

## Fix

Drawing XRL, XRH and XRSB longer by the ratio of the wcs to the bcs sheet resistance
(183 µm, 225 µm and 15.9 µm) brings ss_bcs to 13.04 dB, and in scratch runs of the psr bench
it raises tt from 23.08 to 25.42 dB, ss from 13.29 to 15.03 dB and ff from 28.51 to 32.00 dB.
It also lowers both corners to about 90 kHz at tt, and XRH with XCH sets how VCTRL settles after
each ACSC reset, which the model carries as the band-change residual and on which the relock
rows rest (LOCK after a hop reads 1.81 µs at tt and ss against 2 µs). The change therefore
needs the psr bench's mismatch samples and window check and the osc, model and loop benches
again at tt, ss and ff, about 230 CPU-minutes, and it has not been made. The case stands in
`signoff/pending` (crossings_supply_rejection).
