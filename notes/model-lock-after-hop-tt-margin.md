# Model: LOCK after the hop 15 to 8 at tt hangs on one code of the stored entry

The model bench read LOCK after a hop at tt as 1.81 us on main, and 2.43 us (no LOCK within
the hold) on two fits that differ from main's in the fifth to seventh digit. The fits came from
the model bench runs of branch dcc4 at 0326c6d (`build/model_tt`) and branch acsc4 at 3098d41
(`build/c3a_model_tt`). Their relock waveforms were read as they stand, with no new run. Main's
side was run on the committed card `model/ring_tt.sp` (commit cef2105). For each card the settle
runs and the four relock runs of the bench were run (`settle` and `relock` of the model bench, in
scratch folders), so every card's stored entries are its own.

## Cause

The two branch fits store the N = 8 entry at band 1, fine 686.5 (median 686 of the settle run's
last microsecond, plus half an LSB). Main's card stores fine 685.5. After the hop 15 to 8 the
relock loop dithers between codes 684 and 685, about two codes below the branch entry and one
below main's.

On the branch cards the restart's phase error settles through the P-path to a static -29 ps,
which the entry's frequency error holds up. BB stays 0 for the first 30 cycles after the release
in all eight restarts. The 12-cycle hold ends without a reversal, and the lock gear (1/16 LSB a
cycle) needs about 16 cycles for each code, so the one-sided run passes the 22-cycle climb
threshold of N = 8. The gear then climbs to the top, the code runs to 670, the first reversal
retracts it to 685 and leaves the gear two below where it stood four cycles earlier. The fine code
then moves one code in 8 cycles, which is gear 5, one above the lock gear, until the next
reversal about 20 cycles later (cycle 52 in the dcc4 run shifted by 0/4).

The failing condition of the LOCK detector is therefore the lock gear. Every short window that
holds a cycle above the lock gear is not good, up to about cycle 52 after the release. BB takes
both values in every 16-cycle window from cycle 32 on, the code stays within 2 codes of the window's
reference, and no band step occurs. The first good window then closes at cycle 71 and the second
at 79 (2.5 us), past the end of the hold at about 77 cycles, so the row reads the hold's length as
a lower bound. One restart of dcc4 (1/4 shift) reached LOCK at 2.31 us. Note that the gear is not
recorded in the VCD. It is inferred from how fast the fine code moves, and the window judgement is
replayed by hand from BB, the fine code and LOCK.

On main's card BB first reverses at cycle 25. The run passes the climb threshold by only three
cycles, so the code moves one code and the gear is back to the lock gear before cycle 40. Two good
windows close at cycle 55, and LOCK rises at 1.812 us in every restart.

## Margin of main's card

Each row is a scratch copy of the committed tt card with the P-path coefficients (`up_c*`,
`dn_c*`) or the ring's supply gain (`kvdd`, `kvdd2`, `kvdd3`) scaled. The figure is the worst of
the four restarts of the hop 15 to 8 (model, behavioural card).

| Card | N = 8 entry (band, fine) | LOCK after hop 15 to 8 (us) | CPU-min |
|------|--------------------------|-----------------------------|---------|
| main (committed) | 1, 685.5 | 1.812 | 2.51 |
| P-path -0.1 % | 1, 685.5 | 1.812 | 2.31 |
| P-path +0.1 % | 1, 685.5 | 1.812 | 2.46 |
| P-path -0.3 % | 1, 685.5 | 1.812 | 2.57 |
| P-path +0.3 % | 1, 685.5 | 1.812 | 2.28 |
| P-path -1 % | 1, 685.5 | 1.812 | 2.68 |
| P-path +1 % | 1, 685.5 | 1.812 | 2.53 |
| K -0.1 % | 1, 681.5 | 2.063 | 2.33 |
| K +0.1 % | 1, 690.5 | 2.436, no LOCK | 3.01 |
| K -0.3 % | 1, 673.5 | 2.436, no LOCK | 2.49 |
| K +0.3 % | 1, 698.5 | 2.063 | 2.46 |
| K -1 % | 1, 642.5 | 1.812 | 2.21 |
| K +1 % | 1, 728.5 | 1.812 | 2.34 |

The P-path gain has a margin of at least 1 % either way. A change of 0.1 % in the ring's supply
gain moves the row by one or two 8-cycle steps, and the result does not follow the sign or size of
the change. The row follows where the stored entry's whole code falls against the code that
the relock loop holds 3 us after the previous hop. Main's 1.81 us is therefore on an edge, not a
margin. The branches' 2.43 us comes from the same mechanism and not from their blocks.

The runs took 32.2 CPU-minutes in all. The branch waveforms took no simulation.

## Fix the analysis points to

The climb threshold counts the 12 hold cycles, so an entry more than about half a code from the
relock's equilibrium always climbs at N = 8. The gear climb after a hop should count the
one-sided run only from the end of the hold, or the climb threshold should be raised for the
first run after a hop. Either change keeps a two-code walk in the lock gear, at about 32 cycles,
and LOCK rises within two windows of the walk's end. This was not built or run. Any such change
must be checked against the ff and ss relock rows and the stale-entry rows, which the hold
already moved.
