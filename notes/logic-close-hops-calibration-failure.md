# Logic: hops every 4 us across a 20 mV supply rise end in CAL_FAIL

Hops between N = 8 and 15 every 4 us from 6 us, with VDD rising from 1.20 to 1.22 V between 11.5
and 12.5 us. LOCK never rises in a 4 us stay, so no entry follows the supply. From the hop at 14 us
on, the N = 15 entry loads 3.26 % fast and the N = 8 entry 3.37 % fast. Each N = 15 stay walks the
code from 743 to the rail of band 5 and steps to band 4, and at 32.5 us the rail steps run out and
CAL_FAIL rises. The hop to N = 8 at 34 us then loads its entry with the divider running: RSTB
never falls, so there is no zero-phase restart. Both entries read back at the end are the preloads,
3.38 and 3.26 % fast at 1.22 V (model, logic bench run close_hops on the tt card, logic of
c8d45c4).

Cause: LOCK needs four 32-cycle windows and comes 7 to 9 us after a release, and entries follow the
drift only while LOCK is high. A hop out of the failed state goes to the entry load without
clearing the divider's run flag, which a hop from lock clears. Fix: LOCK after a hop judged on
shorter windows, entries that follow the drift from the first lock-gear windows after a hop, and a
hop from the failed state that holds and releases the divider as any other hop does. Until the
logic does, the case close_hops_supply_move fails.
