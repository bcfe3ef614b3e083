# Layout: every build of the oscillator cell simulated a slightly different netlist

Magic writes the extracted cell's wiring capacitors in another order on every run and sums some of
them differently in their last digits (24.82255 fF on one build, 24.82257 fF on the next), and it
writes a few capacitors of zero value. Five builds of the same layout gave five different netlists.
The loop model is fitted on that netlist at each corner, and its fit moved in the fifth digit, which
is enough to move the digital loop's decisions. The model bench at tt on one such build
read LOCK after the hop 15 to 8 at 2.06 to 2.43 µs after the release, against the row's 2 µs,
where the runs of 7138a9f and b8781b9 read 1.81 µs. In that run BB stayed low for 30 cycles after
the release (the restart error settling, then a standing error of 8 to 29 ps from a code one step
off), so the gear climbed past the climb threshold of 22, and after the retract it took until
the fifth reversal to return to the lock gear that the LOCK windows ask for.

Fix: `layout/sorted_capacitors.py` runs after the isolated-node merge and writes the capacitors in
the order of their nodes, rounded to three significant digits, with the zero ones dropped. Six
builds (five worktrees and one run of Magic with a different environment) then gave one netlist,
byte for byte. On it the model bench reads LOCK after a hop at 1.81 µs at tt, ss and ff (model,
runs on the sorted netlist). At ss that took a longer settle run as well, because the code that
the loop holds at N = 15 was read from a run that had not yet locked (model-settle-run-length.md).

This makes the figures reproducible from one build to the next. It does not widen the margin:
the row lock_after_hop still depends on where the loop's equilibrium falls within a fine code in
band 1, and a card fitted on a layout change can read above 2 µs again. The frequency count after
a hop (stale_counter) is the planned fix, because it removes the one-sided run that makes the gear
climb.
