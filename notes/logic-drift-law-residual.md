# Logic: an entry moved by another N's drift lands up to 1 % off after a large move

The relock case stores N = 15 at 1.2 V and 27 °C, locks N = 8 while VDD falls 20 mV and the
temperature rises 50 °C, then hops to 15. With the logic's base row at the card's 5504 codes,
the entry it loads is band 6, fine 3796, where the fitted tt card needs about 3542, so the loop
starts 0.8 % off and the phase error is still 579 ps 2 us after the hop against 200 ps (model,
logic bench). The logic's base row now follows the cell's smaller one (4736 codes) while the card
was fitted before that change, and the entry lands at band 7, fine 786, 444 codes or 1.3 % high,
with 1340 ps 2 us after the hop. This case stays a listed miss.

The mover scales the locked N's code change by the ratio of the two bands' conductances at mid
code. Worked on the card, the move that N = 15 needs is not one ratio of the move N = 8 makes: for
the supply move alone the scaled move falls about 19 % short, for the temperature move alone it
overshoots by about 10 to 20 %, and scaling by the full conductance of each code or by the band
held at the last refresh does no better on both. One locked code cannot tell a supply move from a
temperature move. The integral path then has to move the code by 250 to 450 codes inside the budget.
Three changes were tried. The gear now climbs every 8 cycles after the first 32-cycle run, which
took the figure from 8 ns to 91 ps on the card without the ACSC residual, but the fitted card with
its residual reads 525 to 579 ps. A hop gear of 2 LSB a cycle read 402 ps, but it also took the start of
the supply-wobble case across a replica bit boundary (see the note on the replica boundary kick),
so the hop gear stayed at 1 LSB. The laws above were compared on the card's equations only.

On the card refitted after VIC was halved, the case read 5436 ps, but N = 8 had not declared LOCK
when the move began, so no entry followed the move at all (see the note on the cases on the
refitted card). With the move placed 1 µs after LOCK, N = 8 holds LOCK through it, and the entry
that N = 15 loads is band 6, fine 2472, where the card needs 2330, so the loop starts 142 codes or
0.35 % fast. The P-path holds that with 300 to 350 ps of phase error, and the integral path moves
1 code a cycle until a 32-cycle run of one BB value lets its gear climb, so the phase error is
still 276 ps 2 µs after the hop (model, logic bench).

The fourth change is in the relock acquisition. Before the first BB reversal after a new gear there
is no limit cycle that the long run limit has to tell apart, so the integral path now starts its
climb after half the run limit (16 cycles) there and keeps the full 32 after any reversal. The
relock case then reads 122 ps 2 µs after the hop, and every other case of the logic bench still
passes, with the table hops at 46.1 ps against 41.8 ps before (model, logic bench). The drift law
itself is unchanged, so the loaded entry still starts 0.35 % off and the integral path closes it.
