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

Sample 1 shows it plainly: the 1/16-unit bit read 18.7 units and the 1/2-unit bit 19.3. The
copy-a-path deck rerun on sample 2 read the lower eight bits negative (-23 to -4 units), band 5
from 455.5 to 472.7 MHz and band 6 from 499.7 MHz, the CI figures.

## Fix

The psr bench now reads every path on one dco copy (`codes.single_dc_deck`): the code lines are
sources that the deck sets between 28 DC sweeps, so every difference is taken on the same devices.
In sample 2 this reads each bit within 5 % of its weight and band 5 from 470.1 to 527.0 MHz. At
nominal both decks read the same, and the psr code at tt (band 5, fine 676) did not change. The
one-copy deck also costs less (0.68 against 1.05 CPU-minutes with the ring deck, in scratch runs).
The circuit needs no change, because the width draw moves a row by only about 2 % of the fine span.

In the ten-sample psr run at tt (`signoff sim ... psr --corner tt --samples 10`, schematic), the
fine span of band 5 reads 10.5 to 10.9 % of its top frequency against 10.8 % at nominal, and
bands 5 and 6 overlap by 18.9 to 22.1 % of band 5's span against 20.9 %. Every sample finds a
code, and the supply rejection reads 16.5 to 39.7 dB.

| sample | band, fine | rejection (dB) | code error (%) |
|---|---|---|---|
| nominal | 5, 676 | 24.98 | -0.17 |
| 1 | 5, 783 | 30.47 | 0.16 |
| 2 | 5, 698 | 30.16 | -0.27 |
| 3 | 4, 3455 | 39.70 | -2.04 |
| 4 | 5, 644 | 27.70 | -1.90 |
| 5 | 5, 639 | 20.52 | -1.53 |
| 6 | 5, 547 | 20.67 | 0.46 |
| 7 | 5, 822 | 20.58 | 0.54 |
| 8 | 5, 512 | 22.56 | -0.51 |
| 9 | 5, 774 | 16.53 | 0.90 |
| 10 | 4, 3458 | 25.07 | -1.16 |

The characterisation still runs the ring and the DCR on other copies than the psr deck's, so in a
sample the code lands up to 2 % off 480 MHz (code_error_pct). That is the spread of one copy's
rows against another's, and the bench still measures at one fixed code.

The osc bench, the P-path gain script and the model fit keep the copy-a-path deck. They run no
mismatch samples, and at a corner without mismatch the two decks agree.
