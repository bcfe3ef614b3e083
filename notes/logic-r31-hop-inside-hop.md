# Logic: a hop inside a hop loaded its entry before the mover had moved it

In the logic bench case hop_inside_hop_2_cycles, N = 9 locks and writes its entry, N = 8 locks,
VDD and the temperature rise by 1 mV and 1.04 °C over 4 µs (5.6 codes at N = 8 and 5.5 at N = 9
on the card), and N = 10 and then N = 9 are requested two REF cycles apart. On a scratch copy of
the logic of 52c1f0e with the repair taken out, N = 9 was released with fine 2004 where the mover
had left its entry at 2010, and LOCK had not risen 3.2 µs after the release, when the run ended
(model, tt card). With the repair N = 9 loads 2010 and LOCK rises 1.81 µs after the release; the
entries moved by +6, +6, +5 and +12 codes (N = 8, 9, 10 and 15) at the hop and by at most one
code at the LOCK of N = 9.

Cause: a hop waited only for the entry that the mover visits first, the one requested when the
mover started. The second request came after that, so N = 9 was loaded with its old code and its
snapshot taken from it; its relock then had to walk the drift back, and its LOCK would have moved
every other entry by the same drift a second time.

Fix: the table marks every entry pending at the start of a drift and clears each as the mover
passes it, and a hop loads only an entry that is not pending. The second N then waits up to ten
cycles (released 25 cycles after the first request against 18). With the requests one cycle apart
both copies pass, because the mover starts at the entry requested when it starts, which is then
already N = 9 (LOCK 1.81 µs after the release on either copy).
