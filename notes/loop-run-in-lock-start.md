# Loop: the run in lock started about 44 codes below the code that the transistors hold

## Failure
In the clean-clone run of 77968e2 the loop bench's run in lock at tt (N = 15, band 4) started at
fine 2842 and read a static phase error of 109.1 ps against the stretch row's 40 ps. The review
(R36) put this down to the committed tt card, whose settled code of 2842 lay 80 codes from the
2922.4 of the same run's fit.

The two codes are not in the same terms. 2922.4 is the model's own settled code, and the
committed card settles at 2923.3 on the same build (scratch model run), so card and fit agree
within a code. 2842 is the transistors' code, which the bench took from the cell's
characterisation and moved by what the model moved in its settling run.

## Cause
Two parts of the start were missing, and each is about 22 codes.

1. The lock offset. The bench measured the model's move from the code that the model's loop
   holds after a hop, which already includes the offset, so the move read 0.3 codes. The offset
   itself comes from the detector and the P-path. `benches/pfd_charge.sp` runs the detector
   with its kit buffers and real loads into the oscillator cell's P-path (extracted cell, tt,
   ip = 28, VDDI held at 0.724 V, DCR off, the ring held still), one REF cycle per phase at
   the detector's inputs:

   | DIV after REF | UPB low | DN high | charge into VDDI | BB |
   |---|---|---|---|---|
   | −6 ps | 696.7 ps | 697.0 ps | −131.5 fC | 0 |
   | −4 ps | 698.1 ps | 696.4 ps | −127.7 fC | 1 |
   | 0 | 701.2 ps | 695.4 ps | −120.2 fC | 1 |
   | 40 ps | 739.0 ps | 693.2 ps | −45.6 fC | 1 |
   | 60 ps | 759.6 ps | 693.7 ps | −8.4 fC | 1 |
   | 80 ps | 779.8 ps | 694.0 ps | 28.6 fC | 1 |

   BB flips at −5 ps, but UP's and DN's charges cancel only at +64.5 ps, because DN's
   switch-on boost is larger than UP's (pulse ratios of 2.12 and 1.64 at 250 ps in the fit).
   Where BB holds the loop, the P-path takes 130 fC a cycle out of VDDI, 4.15 µA, which through
   K_vdd·R_eff of 77.1 GHz/A is 0.067 % of f, 21.7 codes of 0.0031 %. The integral path makes
   this up in lock, so the loop holds its code 21.7 codes above the code for 480 MHz. The
   model's loop holds 20.6 to 21.0 codes above its own, so the model's offset is right within a
   code, although its detector pulses last 200 ps against the transistors' 690 to 720 ps.

2. The code for 480 MHz. The characterisation solves fine 2842 to 480.00 MHz from its DC
   curves, but in the fit's own P-path pulse deck, over the quiet windows, the ring runs at
   479.66 MHz there, 0.071 % or 23 codes slow.

## Fix
The run in lock now starts from the model's settled code less the model's code for the frequency
at which the transistors run at 2842 in the pulse deck: 2842 + 0.5 + 2922.4 − 2878.1 = 2886.8.
The start is checked against that code and the bench fails beyond the BB walk of the run (2.5
codes in 40 cycles at 1/16 LSB a cycle), and it prints the distance.

With the lock offset alone (loop bench at tt, cdeb040, extracted) the run started at 2863.53.
The error settled by cycle 13 at a standing +55.6 ps, with BB one-sided throughout. The code
walked up to 2865 by cycle 31, and then the gear climbed to 2944 by cycle 39, so the error swung
to −56 ps. The last 20 cycles read 39.72 ps mean (−45.99 dBc), under 40 ps only because the climb
swung the error through zero.

With both parts (loop bench at tt, a385bcf, extracted) the run started at 2886.83, 0.002 codes
from that code, and the restart's 111 ps fell inside 20 ps by cycle 4. The code then stayed at
2886 and 2887 for the whole run (one step up at cycle 17, one down at cycle 37), so the loop was
in lock. The last 20 cycles read a mean of −22.78 ps (at most 26.8 ps) and a reference spur of
−37.06 dBc.

## What the locked run shows
In lock the error sits at −18 to −27 ps with the code stepping both ways. The first step, up at
cycle 17, ends the 12-cycle code hold after the hop, so BB still read DIV late at −17 to −19 ps.
In the whole IP BB therefore flips near −22 ps, not at the −5 ps of the detector deck. The
difference is not explained yet. DIV's high time is not the cause: with DIV high for 2.06 ns, as
in the whole IP, instead of 1 ns, the deck still reads BB = 0 from −24 to −8 ps (scratch run). The
deck drives DIV's and2_2 from a source and holds VDD ideal, where the whole IP has the divider
behind that gate and 0.1 Ω of supply. The static phase figure is that flip point.
At −22 ps the P-path takes about 160 fC a cycle, 27 codes, so the two parts of the start add up
to 50 codes above 2842, where the loop held 44 to 45. The rest lies within the spread of the
pulse deck's frequency. From 2863 to 2886.5 the standing error moved by 78 ps, 3.3 ps a code.

The spur is worse in lock than from the wrong start (−37.06 against −45.99 dBc), because the
spur follows the P-path's net charge a cycle. At +55.6 ps it was −17 fC, near the zero-charge
point, while at −22 ps it is about −160 fC, which kicks VDDI once a cycle (CLK_OUT's periods
spread by 28 ps within a reference cycle, against 17 ps at +55.6 ps). The row's −35 dBc leaves 2 dB.

## Still open
A start a few codes from the code that the loop holds leaves BB one-sided, and after the climb
threshold (26 cycles at N = 15) the gear climbs in lock (loop-climb-in-lock.md), so the last
cycles of a 40-cycle run can still swing. The start now lands within a code, but it rests on the
pulse deck's frequency, whose quiet windows hold 6 or 7 ring edges each (0.05 to 0.10 % from one
window to the next).

A locked loop settles at BB's flip whatever the P-path's offset, so the static phase row needs no
circuit change. The spur does: a P-path whose UP and DN switch-on boosts match would bring the
zero-charge point (+64.5 ps) to the BB flip, take the 160 fC kick out of every cycle and make the
start independent of the fit. It changes the drawn oscillator cell, so the layout, the drawn
cell's checks and every bench that holds the cell (osc, psr, pump, ring, model, loop) must run
again at tt, ss and ff, about the whole CI run of 300 CPU-minutes. It has not been tried.

The detector deck took 12 minutes on one core for its thirteen runs. It is not part of CI and
runs with `signoff sim benches/pfd_charge.toml pfd_charge --corner tt`.

The change also drops runs. The run in lock no longer needs the committed card, so the two model
runs on it at tt and the 100-cycle preset runs at ss and ff are gone, about 3 to 4 CPU-minutes by
timing those runs alone. The loop bench at tt still read 71.7 CPU-minutes in the clean-clone
`.ci/run` of aeab557 against 60.6 at 77968e2, because its run in lock now sits at the right code
for all 40 cycles and the machine carried more load (the psr, osc and duty benches, which did not
change, read 17 to 28 % more there).
