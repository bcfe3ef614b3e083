# Logic: entries missed the drift seen before LOCK

The relock case that moves supply and temperature while at N = 8 hopped back to N = 15 with a
4.3 ns phase error 2 us after the hop (model, plan card). The drift of N = 8 was measured from the
code at which LOCK was declared, so the whole move, which came before N = 8 relocked, never reached
the other entries. The reference of the drift is now the entry loaded at the hop, so the first
write after it moves the other entries by everything the loaded code has drifted since it was
stored. The same case now relocks to 21 ps within 2 us.
