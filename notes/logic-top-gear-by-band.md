# Logic: one top gear for each N was wrong at the other corners

A top gear set for each N from the tt card (8 fine codes a cycle at N = 8, 16 at N = 15) left the
relock from a 0.5 % entry at ss and N = 15 walking for 40 cycles and settling 2.3 to 2.6 us after
the hop (model, ss card). One fine code is 0.003 % of f at N = 15 at tt (band 5) but 0.0013 % at
ss (band 12) and 0.006 % at ff (band 2), so 0.5 % is 167, 394 and 87 codes.

Cause: a fine code is close to 70 / G of f, with G the DCR's conductance in fine codes (55 to 84
over every corner and N), and G is set by the band, not by N.

Fix: the top gear of a climb follows the band: 8 codes a cycle in bands 0 and 1, 16 in bands 2 to
5 and 32 from band 6 up. That is 0.05 to 0.1 % of f a cycle in any band.
