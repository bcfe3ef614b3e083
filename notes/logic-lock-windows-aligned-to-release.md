# Logic: LOCK after a hop waited for window boundaries

With 16-cycle windows that start at the release and two good ones for LOCK, LOCK could rise
only at multiples of 0.5 us, and a phase that settled a few cycles late cost a whole window:
1.56, 2.06 and 2.56 us after the release in the eight hops of the relock runs at tt (model).

Fix: the short windows are closed every 8 cycles, each the last two half-windows, and two good
windows in a row make LOCK. Every 16-cycle window still holds both BB values, which outlasts the
longest limit-cycle run, so LOCK still means the phase error crosses zero.
