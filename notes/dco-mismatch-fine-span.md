# Oscillator: fine span read short in a mismatch sample

In the clean-clone `.ci/run`, psr mismatch sample 2 at tt found no code for 480 MHz. Its
characterisation read band 5 ending at 472.7 MHz and band 6 starting at 499.7 MHz, a fine span of
3.7 % of f against 11.7 % at nominal, and samples 1 to 3 read spans from 3.7 to 21 %.

## Cause

The cell's span did not move. The characterisation misread it. Its DC deck placed one dco copy a
path (copy 0 the base row alone, copies 1 to 27 the base with one row or one fine bit) and took
each row and bit as its copy's current less copy 0's. In a mismatch run every copy draws its own
devices, and the kit draws each PMOS width once an instance (4 nm on 0.15 µm, 2.7 %) whatever its
m. So the base row (m = 296) of one copy differs from another's by about 11 units, and that error
lands on every row and bit. Summed over the twelve bits, with copy 0's own draw counted twelve
times, the fine span read about 100 units out against its true 256 (one sigma).

Sample 1 shows it plainly: the 1/16-unit bit read 18.7 units and the 1/2-unit bit 19.3. Sample 2
read the lower eight bits negative (-23 to -4 units) and the whole span 3.6 % of f in band 5,
which reproduces the CI figures exactly (455.5 to 472.7 MHz, band 6 from 499.7 MHz).

## Fix

The psr bench now reads every path on one dco copy (`codes.single_dc_deck`): the code lines are
sources that the deck sets between 28 DC sweeps, so every difference is taken on the same devices.
In sample 2 this reads each bit within 5 % of its weight and band 5 from 470.1 to 527.0 MHz, a span
of 10.8 % of f, and the bench finds band 5, fine 698. The deck also costs less (0.68 against 1.05
CPU-minutes with the ring deck, in scratch runs). At nominal both decks read the same, so the
psr code at tt (band 5, fine 676) did not change. The circuit needs no change: the width draw
moves a row by about 2 % of the fine span.

The characterisation still runs the ring on another copy than the psr deck's, so the code can
land a little off 480 MHz in a sample. The bench prints that error (code_error_pct).

The osc bench, the P-path gain script and the model fit keep the copy-a-path deck. They run no
mismatch samples, where the two decks agree.
