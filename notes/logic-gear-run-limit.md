# Logic: a short run limit kept the gear from settling

The integral path doubles its gear after a run of equal BB samples, so the code can follow a supply
or temperature ramp. With the run limit at 16 REF cycles, the N = 8 model runs (plan card, default
ip of 9, g near 0.19) never declared LOCK: the loop settled into a slow limit cycle with runs of 20
to 25 samples, each run doubled the gear and each reversal halved it again, and the gear never
stayed at the lock gear for a whole window. The run limit is now 32 cycles (GEARS[15:12] = 8), and
the logic bench writes ip(N) for g = 0.3 on its card, where the limit cycle's runs are 6 to 11
samples long. With both, the ramp cases at N = 8 and 15 lock before the ramp and hold LOCK through
it. The first run after a new gear, before any reversal, needs only half the limit (16 cycles),
because no limit cycle has formed yet (see the note on the drift law's residual).
