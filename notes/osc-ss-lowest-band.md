# Oscillator bench: the lowest band at ss too slow for its window

The whole sign-off failed at the osc bench at ss: "band 0 fine 0: 2 ring edges in the window".
Since the bench runs the ACSC bypassed at its own quiescent level, the supply-noise sink draws its
full current from VDDI, and at ss band 0 leaves VDDI at 0.37 to 0.39 V, near threshold: the ring
runs at 45 to 60 MHz there (an earlier scratch run with VCTRL held lower gave about 90 MHz), so the
45 ns window held two rising edges. VDDI also settles more slowly there (about 13 ns), as the DCR
at band 0 is at its highest resistance.
Fix: the four lowest bands get a 40 ns settle and a 70 ns window, three whole periods at 45 MHz (a later run measured 45.1 MHz at fine 0);
the decks are rebalanced (bands 0 to 6 and 7 to 15) so that the longer first deck still runs
beside the second. The low bands cost about 25 % more simulated time in the first deck.
The rows are untouched: a slow lowest band at ss still meets band_low; it wastes range there,
which the band-low fix at ff (a smaller base row) makes a little worse.
