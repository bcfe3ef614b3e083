# Logic: the replica copy changed a cycle after the ACSC reset fell

In the logic bench case replica_copy_after_acsc_reset, N = 15 locks 6 codes above band 5's lower
threshold with BAND_STEP at 3201, and a slow supply rise takes the code across the threshold, so
the tracking step lands on fine 3328. The fine code leaves that 256-code span on the last edge of
the ACSC reset, whose length is written to 19 cycles. On a scratch copy of the logic of 52c1f0e
with the repair taken out, REPB changed 18 REF cycles after the step, one cycle after the reset
fell at 17 (model, tt card). With the repair REPB changes only at the step.

Cause: the copy followed the code on every edge of the reset, the last included, and REPB is
registered once more, so a copy taken on the last edge reached the replica after the ACSC was
released and was then held.

Fix: the copy is taken only while more than one reset cycle remains, and it skips the edge that
applies a load or a band step, which still sees the old code. A hop takes the copy from the entry
it loads, so a short reset still covers a hop. The length of 19 cycles was found on the tt card
from a run with a 40-cycle reset, and the case fails by itself if the code no longer leaves its
span on the edge on which the reset falls.
