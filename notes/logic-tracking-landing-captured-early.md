# Logic: the band step was never learned

The learned band step (BAND_STEP read back) stayed at its written value through every tracking
step. The landing of a step was captured on the edge that applied the accumulator's move, so it
held the code before the move. The landing error then came out as a whole band step, which the
plausibility window of a sixteenth of a step refused every time.

Fix: the landing is captured one edge after the move, and the band changes on the same edge as
the accumulator (R22).
