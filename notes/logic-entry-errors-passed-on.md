# Logic: a preloaded entry's error moved the other entries

Hops between N = 8 and 15 every 4 us from preloaded entries left the N = 15 entry 21 codes
(0.06 %) below the code the loop held there, and LOCK did not rise in its stays (model, tt card,
preloads from the card's static equations). The loop locks a few codes away from those preloads,
because the P-path's UP and DN mismatch differs with ip(N). At N = 8's first lock the follower
took that offset for supply drift and moved the N = 15 entry by it, and N = 15's own relock then
moved the N = 8 entry back, so the two errors passed between the entries at every hop.

Fix: an entry carries a flag that the loop wrote it (ENTRY_FLAGS bit 14). Only a relock from a
loop-written entry moves the others; a preload or a search result is written at its first lock
without moving them.
