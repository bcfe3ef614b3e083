# Logic: one top gear for each N was wrong at the other corners

A top gear set for each N from the tt card (8 fine codes a cycle at N = 8, 16 at N = 15) left the
relock from a 0.5 % entry at ss and N = 15 walking for 40 cycles and settling 2.3 to 2.6 us after
the hop (model, ss card). One fine code is 0.003 % of f at N = 15 at tt (band 5) but 0.0013 % at
ss (band 12) and 0.006 % at ff (band 2), so 0.5 % is 167, 394 and 87 codes.

Cause: a fine code is close to 70 / G of f, with G the DCR's conductance in fine codes (55 to 84
over every corner and N), and G is set by the band, not by N.

Fix: the top gear of a climb follows the band: 4 codes a cycle in band 0, 8 in bands 1 and 2, 16
in bands 3 to 6 and 32 from band 7 up, about 0.06 % of f a cycle in any band. A top one gear
higher in bands 0 to 5 (8 codes a cycle in band 0) made the settling runs at ff ring: at N = 8 in
band 0 the lock figure read 237 ps from the worst restart (loop bench at ff, model).
